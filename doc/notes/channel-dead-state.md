# Channel: the state with no current, and the operating point

## Failure

A plain `op` of the ac bench's deck (controls held active, no guess) failed Newton iteration,
dynamic and true gmin stepping and source stepping at tt, and ngspice's transient fallback then
returned outputs of 0.1 pA and 0.01 pA, against about 4 nA live. The earlier records called that
point the state with no current in the core. Looser abstol and vntol, a node shunt of 1 TOhm,
more gmin or source steps, KLU and a smaller pivot tolerance gave the same result.

## What the point is

The same run printed vdda, vddd, vbp and every core node within 5 mV of 0 V. The fallback point is
the all-zero start of ngspice's transient operating point, with the supplies still at 0 V, and not
a solution of the powered channel.

Two runs show that the powered channel has no such resting state:

- `make dead-state` runs 30 ms of the channel (extracted core, other blocks on schematic) from every
  node at 0 V, with the supplies ramping up in 20 us and precharge skipped. Every output is within
  1% of its live value after 2.71 ms at ss_cold and 2.02 ms at ff_hot (3.512 nA, 3.512 nA and
  0.190 nA at ss_cold; 4.882 nA, 4.882 nA and 0.335 nA at ff_hot for iout_p, iout_n and ienv).
- The core with the bias bank alone (extracted core, bench input lines) was given four guesses with
  no current in it: every capacitor node at vdda, with and without the splitter nodes at vdda, and
  each LPF's capacitors at vdda with the other's at vss. At tt and ff_hot Newton went from each to
  the live state (3.996 and 4.667 nA at the outputs); at ss_cold it did not converge from them, and
  reached the live state (3.507 nA) without a guess.

Each half's splitter draws Iq^2 / x from its node while the Iq line runs from vbp, so x cannot
vanish while the bias is on, and no loop of the core has a solution with no current.

## Cause of the failed operating point

The same plain `op` converges at tt (dynamic gmin stepping, 19 to 35 s) with the envelope removed,
with its four g2 taps removed, or with the envelope reading bench lines at Iq2 instead of the core's.
The envelope alone fails for g2 held at 0.1 to 0.4 V, a range that the core's g2 lines pass through
during gmin stepping, and at 0 V and 0.6 V it rests with a few picoamps at ienv. The fix is in the
envelope (see the note on the envelope's operating point).

## Benches

The ac, core_ac and offset benches now take their point from `op` alone, with ngspice's transient
fallback cut to 2 ps so that a failed point stops the run. The ac figures fail when the outputs
sit more than a factor of 4 from the design Iq, so a point with no current can never give a CF.
