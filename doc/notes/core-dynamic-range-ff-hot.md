# Resonator core: early compression at ff_hot

## Failure

After the splitter, mirror and sink changes, the dr bench at ff_hot (`signoff sim signoff/channel.toml dr --corner ff_hot`, schematic) read 51.7 dB against 55: compression at 18.9 mV, input noise 34.8 uV. The gain at CF already falls 0.45 dB at 8 mV and 0.87 dB at 16 mV.

## What was measured

- Probe taps on the lines at ff_hot put the loss in the core: the transconductor's gin current falls only 0.02 dB at 8 mV and 0.19 dB at 24 mV, while g1 and g2 both fall 0.44 dB and 1.0 dB relative to gin.
- Around CF the loss is spread over the band (at 8 mV, -0.18 dB at 1800 Hz, -0.42 dB at 2077 Hz, -0.43 dB at 2350 Hz), so the resonance loses Q rather than moving.
- LPF1 alone in the lpf_step bench, with 7 nA of common tap current and a differential sine at 2 kHz, has the same gain within 0.2% from 0.3 nA to 3 nA of input, about the level of J1 in the core at 8 mV. The loss therefore needs the coupled loop, where the k and s tap currents swing with the signal.
- Doubling Iq1 (1 nA) gave 53.5 dB (compression 25.7 mV, noise 38.6 uV), raised the active power at tt from 233 to 276 nW, and stopped Newton at ss_cold in both the channel ac bench and the core_ac bench. It was not kept.

## Status

The dynamic range at ff_hot is still short of the specification, and the cause of the early loss of Q is not found. The next candidates are the level dependence of the k to s mirrors and tap cascodes as their currents swing in the coupled core, and the class A common mode of LPF1, which rises from 1.3 to 2.3 nA at 8 mV.
