# Channel: the state with no current, and the operating point

## Failure

A plain `op` of the ac bench's deck (controls held active, no guess) failed Newton iteration,
dynamic and true gmin stepping and source stepping at tt and ss_cold, and ngspice's transient
fallback then returned outputs of 0.1 pA and 0.01 pA, against about 4 nA live. The earlier records
called that point the state with no current in the core. Looser abstol and vntol, a node shunt of
1 TOhm, more gmin or source steps, KLU and a smaller pivot tolerance gave the same result.

## What the point is

The same run printed vdda, vddd, vbp and every core node within 5 mV of 0 V. The fallback point is
the all-zero start of ngspice's transient operating point, with the supplies still at 0 V, and not
a solution of the powered channel. With the fallback cut to 2 ps (`optran 1 1 1 1p 2p 0`) the same
point can still come back as a converged one, so the benches check the outputs of every operating
point against the design Iq.

Two runs show that the powered channel has no resting state without current:

- `make dead-state` runs 30 ms of the channel (extracted core, other blocks on schematic) from every
  node at 0 V, with the supplies ramping up in 20 us and precharge skipped. Every output is within
  1% of its live value after 2.71 ms at ss_cold and 2.02 ms at ff_hot (3.512 nA, 3.512 nA and
  0.190 nA at ss_cold; 4.882 nA, 4.882 nA and 0.335 nA at ff_hot for iout_p, iout_n and ienv).
- The core with the bias bank alone (extracted core, bench input lines) was given four guesses with
  no current in it: every capacitor node at vdda, with and without the splitter nodes at vdda, and
  each LPF's capacitors at vdda with the other's at vss. At tt and ff_hot Newton went from each to
  the live state (3.996 and 4.667 nA at the outputs). At ss_cold it did not converge from them, and
  it reached the live state (3.507 nA) without a guess.

Each half's splitter draws Iq^2 / x from its node while the Iq line runs from vbp, so x cannot
vanish while the bias is on, and no loop of the core has a solution with no current. No start-up
aid was added to the core, because there is no such solution for it to remove.

## Why Newton fails

Newton does not land in a second state: it fails to converge at all. The failures depend on the
whole deck rather than on one loop.

- At tt the envelope's g2 taps are the cause. The channel converges (dynamic gmin stepping, 19 to
  35 s) with the envelope removed, with its four g2 taps removed, or with the envelope reading bench
  lines at Iq2. The envelope alone fails for g2 held at 0.1 to 0.4 V, which the core's g2 lines pass
  through during gmin stepping (see the note on the channel's operating point without guesses,
  which lists the aids tried in the envelope).
- At ss_cold the channel fails with the envelope removed too. The core with the bias bank converges
  with a bench reference that is an ideal current and fails with the bench's cascoded nMOS mirror,
  with the transconductor and the control block each moving the result. At ss, 0 C, 1.32 V the core
  with the bias bank fails, converges with the bias bank's series switch MCLOSE replaced by 1 Ohm,
  and the core alone fails whenever vbp is held within 0.15 V of vdda.
- At ff_hot the channel converges by source stepping (61.6 s).

## Benches

Newton does reach the PRECHARGE state from no guess (dynamic gmin stepping at tt, ss_cold, ff_hot,
ss, 0 C, 1.32 V and ss with bcs capacitors at 70 C), because there every filter and smoother
capacitor is tied to a replica of its resting voltage. Every channel bench that needs the live
state (ac, dr, step, loops, and the CF pass of tone, power, pd and wake) therefore runs the
control lines of benches/lib/live_point.spice:

1. the operating point with precharge on,
2. 1.5 ms of SETTLE with precharge released, every channel node held at that point through the
   transient's own operating point (steps of up to 20 us, the first ones short),
3. the operating point with precharge off, with the end of SETTLE as its guess.

This is the sequence of the sequencer itself, and it replaces the 4 to 8 ms power-on transients
through precharge in steps of 1 us. Both operating points run with the transient fallback cut to
2 ps, and the ac figures fail when the outputs sit more than a factor of 4 from the design Iq. In
the decks with the sequencer's buffers the held operating point of step 2 took up to 5000 Newton
iterations (about 3 minutes) before it converged, so it gets 100 and then gmin stepping (20 s).

The ac bench reached the live state this way at the three corners and the six crossings
(`signoff sim benches/records.toml ac --corner X`, table in the crossings document).

The startup bench keeps its 4 ms power-on transient as the guess of its cases. With the live point
as that guess, its split case at ff_hot stopped at 3.56 ms in the swing of LPF2's vq, even at its
voltage tolerance of 10 uV (see the note on the splitter swing), while the transient's guess lets it
run through.

The offset samples take no operating point. Their figure is the mean of the last millisecond of
4 ms of the channel from every node at 0 V with precharge skipped, in steps of up to 5 us: 30 of 30
samples at ss_cold gave an offset sigma of 9.39% and an Iq spread of 0.103, as the earlier runs from
a precharged start did (9.40% and 0.103), in 17.5 CPU-minutes against 36 to 49.

## Routes tried and not kept

- The operating point with precharge off, with the PRECHARGE state as its guess, failed Newton and
  gmin stepping at tt, ss_cold and ss, 0 C, 1.32 V.
- The state after 3 ms from every node at 0 V with precharge skipped, as the guess of the
  operating point, gave the ac figures at the three corners and at five of the six crossings, but
  its operating point failed at ss with bcs capacitors at 70 C.
- The SETTLE pass as a transient whose own operating point is the PRECHARGE state (precharge on in
  its dc values) failed that operating point at tt and ss_cold, and started from every node of the
  PRECHARGE state with uic it stopped at its first step on inp at ss_cold.
- A differential dc input of 100 uV during SETTLE did not shorten the slow held operating point.
- In the 30 offset samples at ss_cold, operating points from a guess failed in 2 of 18 samples from
  the 3 ms start, and from the live point above landed in 5 of 30 samples in states with 140 to 310
  times the design Iq at the outputs. In one sample the PRECHARGE operating point itself came out
  with the capacitor lines at 1.07 V instead of 0.78 V, and one SETTLE pass stopped with a timestep
  too small on inp with steps of up to 20 us.

The resonator core alone (core_ac, in the core's configuration and as a block bench) converges by
Newton from no guess at tt, ss_cold, ff_hot and ss, 0 C, 1.32 V, and takes its point from `op`
alone.
