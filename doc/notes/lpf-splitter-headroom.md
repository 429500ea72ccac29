# Resonator core: splitter headroom

## Failure

Each splitter node s sat one diode drop below vdda, 4.8 UT at ff_hot (core operating point, schematic), so the taps into s ran at the knee of saturation while the taps into k did not. The difference reached LPF1 as a common-mode sink and moved its gain and the loop gain with signal level.

A first fix made Da a quarter or an eighth of the tap. At 1/8, s sat 7 UT below vdda at ff_hot, but Da then ran at eight times the tap's current density, near moderate inversion, and the loop no longer held over the signal range. In the lpf_step block bench (schematic) LPF1 settled to 1.25 nA for a 1 nA step at tt; with the pull device scaled to match at rest, the ratio I/x was still 1.145 at x = 2.4 Iq1 and 0.954 at x = 0.44 Iq1. At 1/4, s sat only 5.35 UT below vdda in the core at ff_hot.

## Cause

Headroom at s is the source-gate voltage of the diode that defines s. For a tap-sized Da in weak inversion that is 4.8 UT at ff_hot, and a smaller Da buys headroom only by moving away from the tap's current density, which breaks the translinear loop for large signals.

## Fix

Da keeps the tap's fingers and current density, and its gate is driven by a pMOS follower on s, fed by I-tau for each of its fingers (1 pU in LPF1, 8 pU into 8 fingers in LPF2, so that the large gate of Da is fast). The pull device reads s directly, and the follower drop takes the place of the former level-shift diode in the loop. The common-mode reference carries the same follower, so vq still sets x+ x- = Iq^2. The level-shift diode and its nMOS sink are gone.

| run (schematic) | ff_hot | ff, 70 C, 1.08 V |
|---|---|---|
| core_ac, splitter_headroom_ut | 8.82 | 8.78 |

The lpf_step bench with 7 nA of common tap current now settles to 0.988 nA at ff_hot, 0.998 nA at tt and 0.979 nA at ss_cold for the 1 nA step.
