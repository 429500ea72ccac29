# Resonator core: early compression from the splitter node

## Failure

With the follower-driven splitter first built (pull device and follower of 1u/8u, LPF2 follower fed with 4 pU), the dr bench (schematic) read 51.7 dB at ff_hot (compression at 18.9 mV, input noise 34.8 uV), 54.4 dB at tt and 52.8 dB at ss_cold, all against 55. The gain at CF fell 0.45 dB at 8 mV at ff_hot.

## Cause

- Probe taps on the lines at ff_hot put the loss in the core: the transconductor's gin current falls only 0.02 dB at 8 mV, while g1 and g2 fall 0.44 dB relative to gin.
- Around CF the loss is spread over the band (at 8 mV, -0.18 dB at 1800 Hz, -0.42 dB at 2077 Hz and -0.43 dB at 2350 Hz), so the resonance loses Q rather than moving.
- LPF1 alone (lpf_step bench, 7 nA of common tap current, differential sine at 2 kHz) keeps its gain within 0.2% from 0.3 to 3 nA of input.
- The b loop is very sensitive to delay, and the splitter node s adds one: its conductance is (x + Iq^2/x)/(n UT), smallest at rest, and it carries the gates of the pull device and the follower. At rest this delay adds peaking. As the signal grows, the mean conductance of s rises, the delay and the extra peaking go away, and the gain at CF falls. Wider pull and follower devices (4 times the gate area) made the loss worse (-0.58 dB at 8 mV at tt against -0.34 dB), and smaller ones made it smaller.

## Fix

- The pull device and the follower are fingers of 0.5u/4u, a quarter of the gate area on s.
- The LPF2 follower is fed with 8 pU into 8 fingers, so the gate of Da (64 um2) follows s faster.

At tt the probes now read -0.19 dB at 8 mV and -0.34 dB at 24 mV, against -0.34 and -0.74 dB before. The table gives the dr bench on the schematic.

| corner | dr_db | compression_mv | noise_in_uv |
|---|---|---|---|
| tt | 58.4 | 37.0 | 31.3 |
| ss_cold | 56.9 | 28.3 | 28.7 |
| ff_hot | 56.5 | 31.9 | 33.8 |

Doubling Iq1 was also tried with the first sizes: 53.5 dB at ff_hot, with the active power at tt raised from 233 to 276 nW and Newton lost at ss_cold. It was not kept.
