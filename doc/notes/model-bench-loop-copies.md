# Model bench: opening the b loop

## Failure

The first block deck closed the loop of the split core through ideal voltage copies of g1 and g2
in its settling transient. At tt the transient stopped at 27 us and, with the envelope's stepped
copy moved off those lines, at 29 us, each time with a timestep too small on the branch of a copy.
Holding the open lines at voltages sampled at the end of the settling pass instead, the operating
point of the open-loop pass ran for more than 3 minutes without converging.

## Cause

The copies add ideal branches to a loop whose nodes run at a few nA, and the supply ramp drives
them hard. In the second form the lines were held 1 mV off the settled g1 (a 1e12 Ohm filter
against the 1e15 Ohm shunts of every node), and g1 and the tap drains had other names in the open
core than in the core, so the settled guess missed exactly the nodes of the loop.

## Fix

- The settling pass runs the core itself (coch_core_closed, the core with g1 and the loop taps'
  drains as ports), so the transient is the channel's own.
- The small-signal pass splits each loop tap. The open lines and the held drains copy their own
  nodes through a buffer, 1 Ohm and 1e12 F, so the operating point is the closed loop's and the ac
  analysis sees the loop open.
- Both variants name g1, the drains and every inner node alike, so the settled guess covers them.

The open-loop operating point then takes 20 s at tt, and re-closing the copies for ac gives
1983 Hz against 1978 Hz for the channel.

At ss_cold the guess from the block deck's own settling pass of 3.5 ms was not enough: Newton,
gmin and source stepping failed for the closed core as well as for the open one, and the transient
fallback landed in the state with no current (line currents near 1e-18 A). The channel's ac deck
settles for 8 ms for the same reason (doc/notes/core-block-bench-settling.md). The bench therefore
runs the channel's ac first and takes its settled state as the guess, renamed where the block deck
holds a node elsewhere, with the copies guessed at the values of the nodes that they copy.

That guess is gone again. The settling pass failed Newton at ss_cold because of the bench's second
envelope, not because of its length, and with that envelope left out of the open-loop pass the
block deck's own end state serves (doc/notes/model-bench-ss-cold.md).
