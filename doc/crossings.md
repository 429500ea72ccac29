# Crossings

Each block's shortest bench was run once, outside CI, at the corners where the specification's
ranges cross: ss at 0 C and 1.32 V, ff at 70 C and 1.08 V, ss transistors at 0 C and 1.08 V with bcs
capacitors, and ff transistors at 70 C and 1.32 V with wcs capacitors. The ss_cold corner (ss, 0 C,
1.08 V, wcs capacitors), which every CI run covers, is run beside them for reference. Each figure
below comes from `make block BENCH=... CORNER=...` on the schematic, and the core's bench is run a
second time on the extracted core with `CORE=extracted`. `make crossings` runs them all one after the
other and then the channel's ac at the six crossings.

The block runs are from `make crossings` at the commit that re-sized the envelope's maximum cell,
with a 4 ms settling pass in the core's bench. On the extracted core at ss, 0 C, 1.32 V that pass
left Newton short of the live state, so the pass now runs 8 ms, and the extracted figure there
comes from `make block BENCH=core_ac CORNER=ss_cold_1v32 CORE=extracted` with it. The longer pass
leaves the schematic figures at that corner unchanged (2009 Hz, 7.75 dB) and the extracted ones at
ss with bcs capacitors too (2203 Hz, 8.93 dB).

## Block benches

| Bench | ss 0 C 1.32 V (`ss_cold_1v32`) | ff 70 C 1.08 V (`ff_hot_1v08`) | ss 0 C, bcs caps (`ss_cold_cap_bcs`) | ff 70 C, wcs caps (`ff_hot_cap_wcs`) | ss_cold |
|---|---|---|---|---|---|
| bias: vbp and vbn lines over iref (0.05) | 0.0501, 0.0483 | 0.0503, 0.0514 | 0.0501, 0.0484 | 0.0504, 0.0513 | 0.0501, 0.0484 |
| bias: power-down current | 0.004 nA | 0.074 nA | 0.002 nA | 0.096 nA | 0.002 nA |
| gm: 1 dB compression | 36.6 mV | 47.6 mV | 37.2 mV | 46.6 mV | 37.2 mV |
| lpf_step: 1 nA step with 7 nA of common tap current | 0.998 nA | 0.982 nA | 0.980 nA | 0.988 nA | 0.980 nA |
| lpf_step: tau, precharge error | 322 us, -1.86 mV | 264.5 us, -0.95 mV | 264.5 us, -1.22 mV | 322 us, -0.85 mV | 323 us, -1.20 mV |
| lpf_step: Iq lines g1, g2 over PTAT | 1.012, 1.010 | 1.025, 1.014 | 0.922, 0.978 | 1.058, 1.046 | 0.924, 0.979 |
| core_ac, schematic: CF, peak gain | 2009 Hz, 7.75 dB | 2361 Hz, 7.42 dB | 2402 Hz, 8.48 dB | 1964 Hz, 7.48 dB | 1986 Hz, 8.30 dB |
| core_ac, extracted: CF, peak gain | 1865 Hz, 8.10 dB | 2166 Hz, 7.82 dB | 2203 Hz, 8.93 dB | 1833 Hz, 7.79 dB | 1854 Hz, 8.68 dB |
| core_ac, schematic: quiescent output current | 3.63 nA | 4.58 nA | 3.50 nA | 4.70 nA | 3.50 nA |
| core_ac, schematic: splitter headroom | 25.8 UT | 8.78 UT | 25.7 UT | 8.81 UT | 25.7 UT |
| env: pedestal, rise time | 0.236 nA, 0.85 ms | 0.354 nA, 0.61 ms | 0.220 nA, 0.62 ms | 0.378 nA, 0.83 ms | 0.219 nA, 0.84 ms |
| env: rise over pedestal at a 1 nA tone | 1.87 | 1.20 | 1.92 | 1.17 | 1.91 |
| env: smallest translinear gate | 12.8 UT | 4.54 UT | 12.8 UT | 4.59 UT | 12.8 UT |
| env: Qe line over PTAT | 1.022 | 1.075 | 1.007 | 1.077 | 1.007 |
| env: power-down current | 0.085 nA | 0.213 nA | 0.062 nA | 0.320 nA | 0.062 nA |
| ctl: active and power-down current | 0.072, 0.008 nA | 0.458, 0.109 nA | 0.028, 0.004 nA | 0.926, 0.160 nA | 0.028, 0.004 nA |

The core's bench took its operating point from a settling transient through precharge in the same
run for these figures. It now takes it from `op` alone, with ngspice's transient fallback cut, and
prints nothing when the outputs sit more than a factor of 4 from the design Iq. Rerun that way on the
extracted core, it read 3.507 nA at the outputs and 25.7 UT of splitter headroom at ss, 0 C with bcs
capacitors (`make block BENCH=core_ac CORNER=ss_cold_cap_bcs CORE=extracted`), and found no
operating point at ss, 0 C, 1.32 V (below). In the live state the splitter nodes sit about 26 UT below vdda at ss, 0 C.
The env rows are from `make block BENCH=env CORNER=...` with a twelve-high maximum cell that was
later withdrawn, and the other rows from `make crossings` as above. With the four-high cell that the
channel keeps, the env bench at ff_hot reads 2.97 UT on the maximum cell's gate, a pedestal of
0.410 nA and a rise of 1.19 (0.376 nA and 1.19 with the twelve-high cell), and 2.92 UT at ff, 70 C,
1.08 V.

The schematic core at ss with bcs capacitors peaks 20.1% above 2 kHz. The CF row of the
specification is judged on the extraction, which peaks at 2203 Hz there.

## Channel ac at the corners and the crossings

The channel simulates the extracted core, with the other blocks on schematic, and takes its live
point from the PRECHARGE operating point, 1.5 ms of SETTLE and the operating point from there (see
the design note on the channel's operating point). Each row is one `signoff sim
benches/records.toml ac --corner X`, and benches/records.toml adds the crossings as corners of a
configuration on top of the channel's. Every point reached the live state, with the
outputs at 0.96 to 1.07 of the design Iq.

| Corner | Process | Supply | Temperature | Capacitors | CF | Peak gain |
|---|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical | 1977.9 Hz | 7.80 dB |
| ss_cold | ss | 1.08 V | 0 C | wcs | 1816.8 Hz | 8.37 dB |
| ff_hot | ff | 1.32 V | 70 C | bcs | 2172.4 Hz | 7.65 dB |
| ss_0c_1v32 | ss | 1.32 V | 0 C | wcs | 1839.8 Hz | 7.86 dB |
| ff_70c_1v08 | ff | 1.08 V | 70 C | bcs | 2153.8 Hz | 7.60 dB |
| ss_0c_cap_bcs | ss | 1.08 V | 0 C | bcs | 2154.1 Hz | 8.55 dB |
| ss_70c_cap_bcs | ss | 1.08 V | 70 C | bcs | 2135.1 Hz | 7.89 dB |
| ff_0c_cap_wcs | ff | 1.32 V | 0 C | wcs | 1836.1 Hz | 7.76 dB |
| ff_70c_cap_wcs | ff | 1.32 V | 70 C | wcs | 1835.3 Hz | 7.63 dB |

At ff, 70 C, 1.08 V the last operating point needed true gmin stepping and the run took 7.5 minutes;
elsewhere it took 0.7 to 2.5 minutes on a shared machine. The resonator core alone (the core's
configuration, bench taps, no guess) converged by Newton and read 1839.2 Hz at ss, 0 C, 1.32 V.

## Misses

- The envelope's maximum cell runs at 2.97 UT of gate at ff_hot and 2.92 UT at ff, 70 C, 1.08 V,
  below the 4 UT kept for translinear devices. Cells of sixteen-high and twelve-high input stacks
  reached 5.0 and 4.5 UT (the env rows above at ff, 70 C were read with the twelve-high cell), but
  the channel's ac bench at ss_cold lost its operating point with them, also when its transient
  fallback started from powered supplies, so the four-high cell stays after three attempts
  (doc/notes/env-max-cell-gate.md).

- The core's block bench, with the bias bank inside, finds no operating point by `op` at ss, 0 C,
  1.32 V. The core alone with a bench bias line converges there (1839.2 Hz), and so does the core
  with the bias bank when the bank's series switch MCLOSE is replaced by 1 Ohm (see the design note
  on the channel's operating point). The channel's ac converges there through its live point.

The other misses are mended. The channel's ac reaches its live point at every crossing above, the
core's block bench takes its point from `op` alone, the env bench runs through its power-down edge at ss,
0 C, 1.32 V with first-order Gear, and the schematic core's splitter headroom at ss with bcs
capacitors reads 25.7 UT in the live state.
