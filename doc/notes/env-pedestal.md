# Envelope pedestal hid the tone

## Failure

At the test tone (2.3 mV peak differential at 2 kHz) the envelope rose by 0.36 nA over a pedestal of 4.29 nA at tt, 7.7% of it, so a run without the tone already sat inside the 1 dB band and the wake bench read t_env on the total as met. At ss_cold the output jumped to 3.72 nA when precharge ended, dipped to 3.07 nA and crept to 3.47 nA, which a band on the total mistook for settling.

## Cause

The rectifier takes the larger half of the rebuilt pair, max(x+, x-) = |J|/2 + sqrt(J^2/4 + Qe). For a sine of peak A in J the mean exceeds Qe^0.5 by about A/pi, whatever Qe is, while the pedestal grows with Qe^0.5. The first cut set Qe^0.5 to Iq2/2 (2 nA), which left the tone's contribution small beside the pedestal.

## Fix

- The wake bench now runs a second transient with the tone 80 dB down, takes t_env on the difference of the two envelopes (the rise), with its final value the mean of the last 1 ms of a record 6.6 ms after enable, and prints the final rise over the no-tone pedestal as env_rise_ratio.
- Qe^0.5 is now Iu/4 (0.125 nA at 27 C). The splitter, its reference pair and the rectifier taps were resized to W/L 1/64 and 1/16 so that they keep 4 UT at that current at ff_hot, and the smoother's diode and output copy to W/L 1/32, with the precharge replica halved to 40 pU to keep its current density.
- The smoother keeps I-tau/2 and 3.75 pF (304 Hz).

A design with Qe^0.5 = Iu/2 gave a rise ratio of 1.09 in the env block bench at tt with a 1 nA tone, too close to 1 for the corners.

## Results

Wake bench, schematic, two transients in one deck with the test tone of 2.3 mV at 2 kHz:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| no-tone pedestal (nA) | 0.263 | 0.189 | 0.317 |
| final rise (nA) | 0.526 | 0.329 | 0.469 |
| env_rise_ratio | 2.00 | 1.74 | 1.48 |
| t_env on the rise (ms) | 2.48 | 2.29 | 1.70 |
| t_ready (us) | 227 | 227 | 227 |

The first cut's envelope, run in the same new bench at tt, read 0.36 nA over 4.27 nA (ratio 0.083) and t_env of 2.24 ms on the rise. The rise now settles within 1 dB at 2.5 ms at tt, against 3 ms, because the smoother (523 us) follows the resonator's ring-up and the rise starts only when precharge ends. In the env block bench with a 1 nA peak tone the ratio is 1.58 at tt, 1.92 at ss_cold and 1.20 at ff_hot (its pedestal window starts 0.6 ms after precharge, before the smoother has settled, so these read low).
