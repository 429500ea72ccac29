# Crossings

Each block's shortest bench was run once, outside CI, at the corners where the specification's
ranges cross: ss at 0 C and 1.32 V, ff at 70 C and 1.08 V, ss transistors at 0 C and 1.08 V with bcs
capacitors, and ff transistors at 70 C and 1.32 V with wcs capacitors. ss at 0 C and 1.08 V is the
ss_cold corner, which every CI run covers. The runs are on the schematic (block benches simulate
the core from its leaves), made with the command in the table, and `make crossings` repeats them
together with the channel's ac off the supply corners.

| Bench, `make block BENCH=... CORNER=...` | ss 0 C 1.32 V (`ss_cold_1v32`) | ff 70 C 1.08 V (`ff_hot_1v08`) | ss 0 C, bcs caps (`ss_cold_cap_bcs`) | ff 70 C, wcs caps (`ff_hot_cap_wcs`) |
|---|---|---|---|---|
| bias: vbp and vbn lines over iref (0.05) | 0.0501, 0.0483 | 0.0503, 0.0514 | 0.0501, 0.0484 | 0.0504, 0.0513 |
| bias: power-down current | 0.004 nA | 0.074 nA | 0.002 nA | 0.096 nA |
| gm: 1 dB compression | 36.6 mV | 47.6 mV | 37.2 mV | 46.6 mV |
| lpf_step: 1 nA step with 7 nA of common tap current | 0.998 nA | 0.982 nA | 0.980 nA | 0.988 nA |
| lpf_step: tau, precharge error | 322 us, -1.86 mV | 265 us, -1.77 mV | 264 us, -1.22 mV | 322 us, -1.65 mV |
| lpf_step: Iq lines g1, g2 over PTAT | 1.012, 1.010 | 1.025, 1.014 | 0.922, 0.978 | 1.058, 1.047 |
| core_ac: CF, peak gain | no figure (dead state) | 2348 Hz, 7.42 dB | no figure (dead state) | 1952 Hz, 7.47 dB |
| core_ac: splitter headroom | 6.96 UT | 8.78 UT | 5.74 UT | 8.81 UT |
| env: pedestal, rise time | no figure (stall) | 0.38 nA, 0.61 ms | 0.22 nA, 0.81 ms | 0.41 nA, 0.84 ms |
| env: Qe line over PTAT | | 1.075 | 1.007 | 1.077 |
| ctl: active and power-down current | 0.072, 0.008 nA | 0.458, 0.109 nA | 0.028, 0.004 nA | 0.926, 0.160 nA |

The runs were made after the core's final sizes, the 28.1 um capacitor units and the narrow
footers, and before the replica line of the precharge sink, which changes no block figure above but
the precharge error.

## Misses

- The core_ac block bench starts Newton cold, and at both ss crossings it lands in the state with
  no current in the core (iq_out near 0.1 pA), so it prints no CF. The channel's benches take their
  guess from a settling transient and do reach the live state there: the channel's ac at ss,
  0 C, 1.32 V is in the channel crossing runs below.
- The env block bench stops with a timestep too small on vbp at its power-down edge (13.5 ms) at
  ss, 0 C, 1.32 V, so it prints nothing there.
- At ss with bcs capacitors the splitter headroom of the core block bench is 5.74 UT, under the
  6 UT that the design keeps at the fast corners; the bench sits in the dead state there, so the
  figure is not that of the running core.
- The envelope's maximum cell sits near 2.9 UT of gate at ff, 70 C (both supplies), below the
  4 UT of the design rule for translinear devices.

These stand in signoff/pending as the crossings item until they are mended.
