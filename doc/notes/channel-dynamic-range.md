# Channel: dynamic range below 55 dB at ss_cold and ff_hot

## Failure

With its compression tones in first-order Gear against a 2 mV reference tone, the dr bench read
the 1 dB compression point at 25.0 mV (ss_cold), 33.8 mV (tt) and 31.0 mV (ff_hot), and the dynamic
range at 55.74 dB at ss_cold. First-order Gear damps the resonator by about omega h / 2 (0.013 at CF
with 2 us steps, against the resonator's own 0.22), so it lowers the swing inside the filter, which
sets the compression, and the reference tone was itself compressed. With the tones in second-order
Gear at 1 us steps and the loss taken against the ac gain at CF of the same deck, the bench reads
21.1, 31.0 and 26.7 mV, and 54.29, 56.91 and 54.97 dB (dr bench, one run a corner, extracted core),
so the row fails at ss_cold and ff_hot. Halving the step to 0.5 us moves the 1 dB point at ss_cold
from 21.14 to 21.13 mV (`make dr-step CORNER=ss_cold`).

## Cause

Scratch runs at ss_cold from the dr bench's resting state, with 0 V sources on the splitter devices
and probe taps on the gin, g1 and g2 lines, split the loss at CF between the blocks (tones of 5 ms
in second-order Gear at 2 us steps, losses against the ac gain):

| Tone | Loss, transconductor | Loss, core | Loss in all |
|---|---|---|---|
| 2 mV | 0.003 dB | 0.08 dB | 0.09 dB |
| 4 mV | 0.009 dB | 0.23 dB | 0.25 dB |
| 8 mV | 0.035 dB | 0.46 dB | 0.51 dB |
| 12 mV | 0.08 dB | 0.59 dB | 0.68 dB |
| 22 mV | 0.27 dB | 0.75 dB | 1.03 dB |
| 27 mV | 0.40 dB | 0.80 dB | 1.21 dB |

The core loses most of its 0.8 dB below 10 mV and then little more. At rest the b loop carries the
pole of LPF1's splitter node, whose conductance is 2 Iq1 / n UT (about 28 nS at 0.43 nA), and that
delay raises the peak gain above the section's own. Once LPF1 runs class AB, one of Da and the
common-mode device on each node carries far more than Iq1, the pole moves out and the excess peaking
is gone. Removing the 27 fF of wiring on each s1 node lowered the loss at 22 mV from 1.03 to 0.89 dB
and the small-signal peak by 0.2 dB, while the gain at 22 mV stayed within 0.05 dB, and adding 27 fF
raised the loss to 1.16 dB. The mirror gains stayed within 0.5% of their rest values, and wider
splitter and tap devices (less moderate inversion) raised the loss to 1.12 to 1.44 dB. The input
pair's tanh then takes the last 0.25 dB near 22 mV. The noise at ss_cold is about 80% the core's.

## Attempts

1. Iq1 at 1.5, 2 and 4 times its value (LPF1's Iq line, scratch runs at ss_cold): loss at 22 mV
   0.93, 0.88 and 0.83 dB, for an estimated 22, 43 and 130 nW more at tt (the b taps carry 20 Iq1
   each, not simulated at tt). Not kept.
2. Less capacitance on s1: the wiring alone is worth 0.14 dB, and it is already short. Not kept.
3. The input pair as a multi-tanh doublet: the two copies offset in opposite senses by a 1:4 width
   ratio (one 2 um by 5 um finger against four), so that the core sees the same current at 1.55
   times the input, and the pair's own 1 dB point moves out by 2.1 times. The gm block bench read
   gm 109, 115 and 121 nS and a 1 dB point of 79.6, 86.8 and 99.2 mV at ss_cold, tt and ff_hot
   (37.2 mV for the plain pair at ss_cold), and 0.81 uV/rtHz at 2 kHz at ss_cold (0.51 before).
   The whole channel run of the second drawing below (`signoff run signoff/channel.toml`,
   extracted core) read 60.98, 58.37 and 59.18 dB at tt, ss_cold and ff_hot (compression 77.4,
   53.0 and 67.6 mV, noise 48.9, 45.2 and 52.5 uV), with CF, peak gain, power (242 nW at tt), wake,
   selectivity, ringing, loops and model rows met, and that of the first drawing read within 0.01
   dB of it. `make dr-step` moved the ss_cold point from 52.97 to 52.93 mV, and `make overload`
   read a recovery of 3.43 ms (ff_hot) and 3.96 ms (ss_cold), against 3.45 and 3.88 ms for the
   plain pair. But no drawing passed every run:

   | Drawing | Runs that stopped |
   |---|---|
   | direct copy narrow on inp, mirrors 16 and 4 pU | start-up split case at ff_hot, 2.81 ms |
   | direct copy narrow on inn, mirrors 4 and 16 pU | offset sample 14 of 30, 11 us into its power-on |
   | as the first, mirrors 12 pU | start-up at ff_hot (2.81 ms), offset sample 17 |
   | as the second, mirrors 12 pU | start-up at ff_hot (2.29 ms), dr at ss_cold (first tone, 0.41 ms) |
   | each copy two half pairs on tails of It/2, opposite offsets | dr at ss_cold (operating point of its second tone), offset sample 1, the model's open-loop operating point (dead state) |
   | the same with the offsets swapped | start-up at ff_hot, 2.61 ms |
   | the same with 1 um fingers | the dr bench's and the model's operating points away from the live state (the model's outputs at 231 times the design Iq), two offset samples |

   The first, second and fifth are whole channel runs, the others the start-up, dr, model and
   offset benches alone (offset not run for the sixth). Every stop is a timestep too small with
   ngspice naming node inp, or an operating point away from the live state.

## The stops are not the doublet's

The channel as signed off, with 1 fF added from the transconductor's tail1 to vss, stopped the
same three benches: the start-up split case at ff_hot at 3.53 ms, the dr bench at ss_cold at the
first step of the noise deck's SETTLE transient, and offset sample 18 at 11.2 us. With 1 fF on the transconductor's vq
instead, all three passed, and 1 fF on either that node or the envelope's c removed the stop of an
offset sample of the second drawing. The one stop traced, the first tone of the fourth drawing,
stays at 0.4077 ms with abstol at 1e-13 or reltol at 1.01e-4, and it comes as the envelope's
maximum cell hands over from one half to the other (the M2N stack's inner nodes move 0.14 V in one
1 us step). The passing runs of the signed-off channel therefore rest on its exact netlist, and any
change to the circuit meets these stops.

## Result

The circuit is unchanged and the row stands in signoff/pending with its figures above. The doublet
waits until the channel's transients no longer stop on a femtofarad.
