# Selectivity bench: silent segment too short

## Failure

The tone bench printed no figure at tt: the envelope rise for the tone at 4 CF came out negative
(-0.5 nA), against 10.8 nA at CF.

## Cause

The silent reference was the mean over 1.25 to 2.5 ms, while the envelope was still coming down
from the precharge overshoot (11 nA falling to about 5.5 nA), so the silence read higher than the
settled pedestal under the later 4 CF tone.

## Fix

The silent segment runs to 4 ms, so its measured half starts 1.6 ms after ready. The precharge
overshoot itself came from replicas 60 mV off their targets, which the core's second pass mended
(see the note on the precharge replica), and the rise at 4 CF now reads 0.11 nA at tt.

## Second failure: the 4 CF tone against the silence after CF

With the 4 CF segment measured against a silence of its own, placed after the CF segment (silence
0 to 4 ms, CF 4 to 6.5 ms, silence 6.5 to 9 ms, 4 CF 9 to 11.5 ms), the run at tt again printed no
figure: the rise at 4 CF read -0.13 nA against 1.91 nA at CF. The envelope falls back from the CF
tone with a time constant of about 0.7 ms, so the second silence still sat 0.1 nA above the
pedestal over its measured half, five times the rise under the 4 CF tone (about 0.02 nA).

The 4 CF tone now comes first (silence 0 to 4.5 ms, 4 CF 4.5 to 7 ms, silence 7 to 8.5 ms, CF 8.5
to 11 ms). Each tone is measured against the silence just before it, and the envelope barely moves
under the 4 CF tone, so the short silence before CF is at its pedestal.

## Shorter first silence

A first silence ending at 3.5 ms (4 CF 3.5 to 6 ms, silence 6 to 7.5 ms, CF 7.5 to 10 ms) was
tried to shorten the run. At tt and ff_hot the mean envelope over 1.75 to 3.5 ms differed from that
over 2.25 to 4.5 ms (runs with the 4.5 ms silence) by 0.1% and 0.3% of the rise at 4 CF. At ss_cold
the pedestal was still creeping up (0.181 nA at 1.75 ms, 0.190 nA at 3.5 ms), so the silence read
about 0.002 nA low against a rise at 4 CF of 0.016 nA, and the selectivity read 45.2 dB. The
silence therefore stays at 4.5 ms.

The first run with the shorter silence printed no figure at tt: the 4 CF tone then started inside
the 4 ms settling pass that holds the channel with bench sources, that pass ended mid-tone, Newton
failed from its end state (gmin and source stepping), and the ac sweep peaked at its 8 kHz edge.
The tone's amplitude is now multiplied by (1 - bench_hold), as in the other sequenced benches, so
it is off in the settling pass whatever the segment times.
