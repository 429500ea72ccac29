# Cochlear filter channel on IHP SG13G2

This is a hard analog macro for an always-on voice-wake microcontroller: one channel of a silicon
cochlea. A class AB input transconductor feeds a class AB log-domain resonator centred at 2 kHz,
built from two coupled low-pass filters as in Section 4.1 of "Active Bidirectional Coupling in a
Cochlear Chip" (Wen and Boahen), and an envelope detector turns the resonator output into a
current that a wake-up comparator can watch. Every bias comes from one PTAT reference current of
10 nA. The channel sleeps at nanoamps, and a SystemVerilog sequencer clocked at 32.768 kHz wakes it,
precharges its filter capacitors and raises ready. A bank of such channels along an exponential
I-tau ladder lets the CPU sleep until there is sound.

```
             +-----------+   gin    +---------------------------+   g2   +-----------+
 inp, inn -->|  coch_gm  |--------->| coch_core: LPF1 <-b-> LPF2 |------->|  coch_env |--> ienv
             | pair and  |          | (class AB log-domain       |        | max and   |
             | splitter  |          |  resonator, b = 20)        |--------+ smoother  |
             +-----------+          +---------------------------+        +-----------+
                   ^                      |            |
    iref --> coch_bias (vbp, vbn)         |            +--> iout_p, iout_n
                                          |
 clk, rst_n, en --> coch_seq --> bias_en, pre_en --> coch_ctl (act, pre) --> every block
                             \--> ready
```

## Results

The resonator core is drawn, and signoff/core.toml ends SIGNOFF PASS: DRC with no error, LVS
match, capacitance extraction, the core_cf row on the extracted core at the three corners, and the
planted layout fault caught by LVS. The channel configuration still simulates the core's
schematic, because its transient benches on the extracted core run 5 to 10 times longer and
stalled numerically (signoff/pending). Corners are those of the specification: tt (1.2 V, 27 C),
ss_cold (1.08 V, 0 C, slow capacitors) and ff_hot (1.32 V, 70 C, fast capacitors).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| CF of the core alone (core_ac.cf_hz) | 1600 to 2400 Hz | 1979 | 1822 | 2097 | extracted, core.toml |
| CF (ac.cf_hz) | 1600 to 2400 Hz | 1982 | 1819 | 2177 | extracted core in the channel (see below) |
| CF (ac.cf_hz) | 1600 to 2400 Hz | 2141 | 1958 | 2366 | schematic, channel.toml |
| Peak gain over DC (ac.peak_gain_db) | 6 dB or more | 8.08 | 8.69 | 7.94 | extracted core in the channel |
| Peak gain over DC (ac.peak_gain_db) | 6 dB or more | 7.71 | 8.32 | 7.60 | schematic, channel.toml |
| Dynamic range (dr.dr_db) | 55 dB or more | 58.2 | 56.9 | 56.6 | schematic |
| Offset sigma over the design Iq (offset.offset_pct), 30 samples | 20% or less | | 9.9 | | schematic |
| Sigma of ln(Iq / design Iq) (offset.iq_log, project row), 30 samples | 0.15 or less | | 0.124 | | schematic |
| Active power with tone (power.p_active_nw) | 300 nW or less | 215 | | | schematic |
| Power-down current (pd.i_pd_na) | 10 nA or less | | | 4.87 | schematic |
| Enable to ready (wake.t_ready_us) | 300 us or less | 227 | | 227 | pending: the bench stops at ss_cold |
| Envelope rise within 1 dB (wake.t_env_ms) | 3 ms or less | 2.30 | | 1.86 | pending: the bench stops at ss_cold |
| Selectivity, CF over 4 CF (tone.sel_db) | 20 dB or more | 46.2 | 47.0 | 43.3 | schematic |
| Ringing (step.ring_ratio) | 0.5 or less | 0.255 | 0.283 | 0.251 | schematic |
| Start-up from either rail (startup.t_start_ms) | 30 ms or less | 13.1 | 12.1 | 9.6 | schematic |
| Model CF against transistors | 5% or less | | | | pending: no model yet |
| Sequencer bench, reset test, flow | | | | | pending: not built yet |

The figures come from two clean-clone runs of .ci/run on this machine and from single-bench reruns
(`signoff sim signoff/channel.toml BENCH --corner C`) after the last bench fixes, which are listed
in doc/notes/bench-input-node-stalls.md; the CI run of the commit gives the figures that count. The
extracted CF and peak gain in the channel come from `signoff sim signoff/channel.toml ac` with the
core's layout key set, before the layout key was taken out again. The core is 0.133 mm2 drawn.

The dr bench found its 1 dB compression point at 37.2 mV (tt), 29.6 mV (ss_cold) and 33.4 mV
(ff_hot) peak differential with the next-stage loads, and an input-referred noise of 32.4, 29.7 and
34.9 uV rms from 100 Hz to 10 kHz. The test tone of the wake, power and pd benches is 2.81 mV and
that of the tone bench 14.04 mV, 20 dB and 6 dB below 28.1 mV, the ss_cold figure of an earlier
clean-clone run; against the latest 29.6 mV they sit 0.45 dB lower. The ff_hot selectivity is from
a run with the earlier tone of 2.28 and 11.42 mV. The envelope's rise
at the test tone is 2.01 times its no-tone pedestal at tt. The stretch rows read 58.2 dB of dynamic
range at best against 65 dB, and 4.87 nA in power-down against 2 nA. The wake figures are from single runs of the
present one-transient wake deck at tt and ff_hot (rise 2.01 and 1.57 times the no-tone pedestal); at
ss_cold it stops at a clock edge, and both wake rows stand in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists, the sequencer library and the core's layout from source into build/ and runs the ac bench at the typical corner |
| `make test` | what CI runs: the build, the unit tests of the project's measurement code, `signoff run` on signoff/core.toml and signoff/channel.toml, and the pending list |
| `make layout` | draws the resonator core with layout/coch_core.py into build/layout/coch_core.gds |
| `make plots` | makes doc/core_layout.png from the drawn core |
| `make block BENCH=... CORNER=...` | one block bench (benches/blocks) at one corner of benches/corners, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the channel's ac off the supply corners, outside CI (doc/crossings.md) |

The sign-off tool `signoff` is a tool that this project needs; it must be on the PATH. Only
SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed stands
in signoff/pending with its reason.

## Layout

The resonator core (coch_core) is drawn by layout/coch_core.py with the kit's PCells and plain
rectangles, and signoff/core.toml checks it: DRC with the kit's deck, LVS with Magic and netgen,
capacitance extraction, and the core_ac bench on the extracted netlist. signoff/channel.toml
simulates the same extracted core inside the channel.

- The sixteen cap_cmim units of 28.1 um form a 4 by 4 array in which every half has one unit in
  each row and column and the two halves of each LPF sit mirrored, so all four centroids coincide.
- Devices stand in rows, each row with a gate channel below and a drain channel above; each net
  has one Metal3 track in a channel and a Metal4 spine near its own terminals where it spans
  channels. The halves of each LPF are drawn in mirrored order about their splitter, and the four
  b taps are interleaved ABCD DCBA in blocks of five fingers.
- Every device keeps the finger width of the schematic, because LVS compares only total width and
  short nMOS fingers differ in threshold (doc/notes/layout-finger-width.md). Multi-finger series
  stacks are parallel rows strapped at each inner diffusion.

![Core layout](doc/core_layout.png)

## Design

doc/design.md describes the circuits, doc/design_review.rst the review of the plan and of the first
cut with the run that covers each finding, doc/crossings.md the crossing runs, and doc/notes/ each
design failure met, with its cause and fix.

## Tools

ngspice 45 with the kit's OSDI models, xschem, Verilator (through `ngspice vlnggen` for d_cosim),
KLayout, Magic and netgen (through `signoff`), Python 3 with NumPy and pytest, and `signoff`.
`.ci/run` installs make, g++ and patch from Debian where they are missing and the Python packages
from PyPI, and checks for the rest.
