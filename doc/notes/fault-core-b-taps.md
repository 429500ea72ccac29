# Planted fault: b taps at half their fingers

tests/faults/core_b_taps_half.patch gives each of the four b taps ten fingers instead of twenty, in
spice/coch_core.spice and in layout/coch_core.py alike, so LVS still matches, the extraction runs
and b falls from 20 to 10. signoff's faults check applies it to a copy, rebuilds the layout and its
extraction (`make layout extract`) and reruns the peak gain row, which must fail.

The patch was applied to a clean copy of the project and run at tt with `signoff sim
signoff/channel.toml ac --corner tt` and `signoff sim signoff/channel.toml model --corner tt`,
against the same commands on the unpatched project, with the model bench as it stood before its
open-loop pass took the block deck's own settled state as its guess (that change moved the model's
CF at tt from 2047.1 to 2047.7 Hz).

| Figure at tt | Without the patch | With the patch |
|---|---|---|
| Channel CF (ac.cf_hz, extracted core) | 1977.9 Hz | 1382.2 Hz |
| Channel peak gain (ac.peak_gain_db) | 7.80 dB | 5.12 dB |
| b read by the model bench from the extracted taps | 20.00 | 10.00 |
| Model CF (model.model_cf_hz) | 2047.1 Hz | 1432.8 Hz |
| Model peak gain (model.model_peak_db) | 8.16 dB | 5.38 dB |
| Model CF error (model.cf_err_pct) | 3.50% | 3.66% |

The model moves with the circuit, because it reads b from the taps rather than taking it as a
constant. The ideal section with b = 10 peaks at omega tau = 3.03 with 5.12 dB, against 4.37 and
7.6 dB with b = 20. Both the cf and the peak gain rows fail with the patch; the fault is aimed at the
peak gain row, which b sets most directly.
