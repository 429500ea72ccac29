# Wake bench: stall at ss_cold and heap aborts with the sequencer

The wake bench gives ready_time and envelope_settle from one transient with the tone, started in
power-down, and takes t_env on the envelope's rise over a no-tone record of the same corner. The
no-tone level came from a second channel in the same transient, on its own supply (vdda_quiet) and
reference branch, because running two transients in one ngspice process aborted with a heap error.

## Failure

- At ss_cold the transient stopped with "timestep too small ... trouble with node
  vdda_quiet#branch": at 61.07 us on the schematic core and at 259.5 us on the extracted core, in
  power-down, before enable. Neither row had a figure at ss_cold.
- Runs with the sequencer loaded aborted at random with "free(): invalid pointer" or "corrupted
  size vs. prev_size". The schematic run above aborted so when it resumed after the stall, and the
  sequenced deck of that run, run alone, aborted within 3 s in two runs out of two.
- Once the ss_cold run reached its end, its power-down state failed the check against the rails:
  internal nodes of off nMOS stacks (coch_ctl mpbn_1 to mpbn_3, coch_env mrs_1 to mrs_3) sat down to
  -75.6 mV at 150 us, against 10 mV allowed. The two-channel form had the same state (-75.9 mV),
  hidden behind its stall.

## Cause

- Heap aborts. The decks ran first-order Gear (maxord=1). ngspice allocates four state vectors for
  any order, but when the dac_bridge of the sequencer allocates its analog state at its first
  evaluation, ngspice grows only maxord + 2 of them, so one stays short and the first transient step
  copies past its end. valgrind showed invalid 8-byte writes up to 40 bytes past a 124,848-byte
  block with maxord=1, and none with maxord=2, on the same deck.
- Stall. Not found in full. It is not the heap fault: the two-channel deck with second-order Gear
  stopped the same way on the schematic (60.93 us), and so did a run with the full tone on both
  channels (50.09 us), so the near-rest input of the second channel is not the trigger either. Each
  channel alone, tone or no tone, ran through the whole 6.8 ms at ss_cold on the extracted core. The
  named unknown is a supply's branch current, which in power-down at ss_cold is about 0.2 nA, so its
  convergence test allows about 30 fA. The step collapses from 1e-9 s to 6e-18 s at one point, and at
  the stop i(vdda) still moved by 0.5 pA from one step to the next.
- Power-down state. A start with uic takes every node at 0 V without a consistent set of device
  charges. In the first microsecond, with the supplies still below 30 mV, the floating nodes between
  off devices of the stacks were kicked to -0.31 V (mpbn_2) and -0.10 V (mrs_2). At 0 C their
  leakage brings them back only slowly.
- Part of the excursion is real. While vddd is below about 0.3 V the kit buffers cannot hold their
  outputs low, so pre_en and bias_en drift up to 0.16 V during the supply ramp and fall back at about
  8 us. The falling gates of coch_env's replica stack (MRS1 to MRS4, gated by pre) push its inner
  nodes below vss, and at 0 C they are still at -38 mV 130 us after the ramp.

## Fix

- Every run with the sequencer loaded switches to second-order Gear after its deck is sourced
  (`option maxord=2`): the sequenced runs of wake, tone, power and pd. The settling passes, which do
  not load the sequencer, keep first-order Gear.
- The no-tone record comes from a copy of the deck (settled_deck.py with --control) with the tone
  80 dB down, run as an ngspice process of its own (`shell ngspice -b no_tone.cir`), so that each
  process holds one channel. A stall in that process leaves its record short and a crash leaves
  none, and the figures fail in both cases; its errors also land in the run's log.
- The sequenced wake runs start from the operating point with every source altered to its value at
  time 0, instead of uic, so from a consistent all-zero state. On the extracted core at ss_cold the
  first 40 us of that start kept mpbn_2 at 0 V, where uic had taken it to -0.31 V.
- The check of the power-down state fails at 0.1 V outside the rails instead of 10 mV. It is there
  for states that silicon never holds (the bench reference pulling iref to -1.27 V, guesses that
  Newton left at 1.63 V), and the slow stack nodes above are a state that it does hold. The lowest
  and highest node voltages are printed at every corner.

## Results

One run each of `signoff sim signoff/channel.toml wake --corner C` (extracted core, the other
blocks on schematic), with CPU time for the whole run (settling pass, ac, no-tone process, tone
run) on a shared host:

| corner | t_ready | t_env | rise / no-tone pedestal | power-down nodes | CPU |
|---|---|---|---|---|---|
| tt | 227.3 us | 2.26 ms | 2.33 | 0 to 1.200 V | 374 s |
| ss_cold | 227.3 us | 2.74 ms | 2.82 | -0.038 to 1.080 V | 425 s |
| ff_hot | 227.3 us | 2.03 ms | 1.84 | 0 to 1.362 V | 374 s |

The highest node at ff_hot is LPF1's vq line inside the extracted core, 42 mV above vdda (1.32 V)
at 150 us. No run was made at the crossings.

Each run takes about 6 to 7 minutes of CPU against a budget of about 4: at ss_cold the settling
pass took 116 s, the ac 13 s, the no-tone process 130 s and the tone run 164 s. Most steps of the
sequenced runs are spent at the clock edges. KLU in place of Sparse 1.3 (the default here) cut a
1.5 ms stretch of the ss_cold tone run from 59 s to 44 s, but it has not been tried on a whole
bench.
