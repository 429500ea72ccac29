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

The channel configuration simulates the drawn resonator core: Magic's extraction of
layout/coch_core.py with every wiring capacitor, its parallel fingers merged back into transistors
by `make extract` (doc/notes/bench-extracted-fingers.md); the other blocks are simulated from their
schematics. signoff/core.toml signs off the core alone: DRC with no error, LVS match, capacitance
extraction and core_cf on the extraction at the three corners, with the planted layout fault caught
by LVS. Corners are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow
capacitors) and ff_hot (1.32 V, 70 C, fast capacitors).

| Row | Limit | tt | ss_cold | ff_hot | Worst margin |
|---|---|---|---|---|---|
| CF of the core alone (core_ac.cf_hz) | 1600 to 2400 Hz | 1962 | 1818 | 2124 | 218 Hz |
| CF (ac.cf_hz) | 1600 to 2400 Hz | 1978 | 1817 | 2172 | 217 Hz |
| Peak gain over DC (ac.peak_gain_db) | 6 dB or more | 7.80 | 8.37 | 7.65 | 1.65 dB |
| Dynamic range (dr.dr_db), not met, in signoff/pending | 55 dB or more | 56.91 | 54.29 | 54.97 | -0.71 dB |
| Offset sigma over the design Iq (offset.offset_pct), 30 samples | 20% or less | | 9.39 | | 10.6% |
| Sigma of ln(Iq / design Iq) (offset.iq_log, project row), 30 samples | 0.15 or less | | 0.103 | | 0.047 |
| Active power with tone (power.p_active_nw) | 300 nW or less | 223 | | | 77 nW |
| Power-down current (pd.i_pd_na) | 10 nA or less | | | 4.92 | 5.08 nA |
| Enable to ready (wake.t_ready_us) | 300 us or less | 227 | 227 | 227 | 73 us |
| Envelope rise within 1 dB (wake.t_env_ms) | 3 ms or less | 2.27 | 2.77 | 2.05 | 0.23 ms |
| Selectivity, CF over 4 CF (tone.sel_db) | 20 dB or more | 45.4 | 46.0 | 39.8 | 19.8 dB |
| Ringing (step.ring_ratio) | 0.5 or less | 0.258 | 0.286 | 0.252 | 0.214 |
| Start-up from either rail (startup.t_start_ms) | 30 ms or less | 13.0 | 12.2 | 9.54 | 17.0 ms |
| Largest ring ratio of the common-mode loops, at rest and under a CF tone (loops.ring_*, ten project rows) | 0.5 or less | 0.145 | 0 | 0.146 | 0.354 |
| Model CF against the transistors (model.cf_err_pct) | 5% or less | 3.53 | 3.19 | 3.76 | 1.24% |
| Sequencer testbench failures (seq_tb.failures) | 0 | 0 | | | |
| Unknown outputs after reset (seq_reset.unknown_outputs) | 0 | 0 | | | |
| Routing violations of the sequencer (seq_flow.route_violations) | 0 | 0 | | | |
| Worst setup and hold slack, slow and fast corners, 5% derate | 0 ns or more | 24412.7, 0.091 | | | 0.091 ns |
| Sequencer leakage at the fast corner (stretch, not counted) | | 27.6 nW | | | |

Every figure comes from a clean-clone run of .ci/run on this machine (`make test`: `signoff run`
on signoff/core.toml and signoff/channel.toml), which ended SIGNOFF PASS for the core and SIGNOFF
OPEN for the channel, whose one failing row, the dynamic range, stands in signoff/pending. It ran
the transistor rows with the core extracted, the model bench, the sequencer's testbench and reset
test in Icarus, and its stock OpenROAD flow. The core is 0.139 mm2 drawn. The model
(model/coch_channel.sv, doc/model.md) takes every parameter from block runs on the extracted core,
the transconductor and the envelope at the same corner and none from the channel's CF; it reads
2048, 1875 and 2254 Hz against the channel's 1978, 1817 and 2172 Hz at tt, ss_cold and ff_hot. At
tt and ff_hot most of the gap comes from the extraction's coupling of LPF1's output to LPF2's
capacitor nodes outside the b taps, which the open-loop block runs cannot carry
(doc/notes/model-cf-open-loop.md); at ss_cold it was not traced.

The dr bench finds its 1 dB compression point with a short search of two or three tones at CF, with
the next-stage loads, each 4.5 ms from rest in second-order Gear at 1 us steps and read over its
last two periods, against the ac gain at CF of the same deck: 31.0 mV (tt), 21.1 mV (ss_cold) and
26.7 mV (ff_hot) peak differential. Halving the step moves the ss_cold point by 0.04% (`make
dr-step`). With first-order Gear against a 2 mV reference tone the bench had read 33.8, 25.0 and
31.0 mV. The input-referred noise is 31.3, 28.8 and 33.7 uV rms from 100 Hz to 10 kHz, so the
dynamic range misses 55 dB at ss_cold and ff_hot. An input pair built as a multi-tanh doublet read
58.37 dB at ss_cold in a whole channel run on the extracted core, but every drawing of it stopped
another bench's run (a timestep too small, or an operating point off the live state), and the
circuit as it stands stops the same benches with 1 fF added on a tail node, so the doublet is not in
the circuit (doc/notes/channel-dynamic-range.md). The wake, power and pd benches each find the
compression at their own corner in the same way and set their test tone 20 dB below it: 3.10, 2.11
and 2.67 mV at tt, ss_cold and ff_hot. The selectivity tone of the tone bench stays at 14.03 mV, 3.5
dB below the ss_cold compression point. The envelope's rise at the test tone is 2.54, 1.90 and 1.69
times its no-tone pedestal. The stretch rows read 56.91 dB of dynamic range at best against 65 dB,
and 4.92 nA in power-down against 2 nA. In the dr bench at ss_cold the PRECHARGE operating point of
the noise deck converged only through ngspice's transient fallback, which signoff notes; its live
point then comes from 1.5 ms of SETTLE and an operating point that is checked against the design Iq.

The channel has no resting state without current: from every node at 0 V it reaches its live
state within 2.71 ms at ss_cold and 2.02 ms at ff_hot (`make dead-state`). Newton alone does not
find that state for the whole channel at tt and ss_cold, but it finds the PRECHARGE state, so the
ac, dr, step and loops benches and the CF pass of tone, power, pd and wake take the PRECHARGE
operating point, 1.5 ms of SETTLE from it and the operating point from there, instead of an 8 ms
power-on transient. Every such point is checked against the design Iq. The offset samples read the
end of 4 ms from 0 V, the core alone takes its point from `op`, and the startup bench keeps its
power-on transient (doc/notes/channel-dead-state.md). The ac bench reaches the live state this way
at the three corners and the six crossings of the specification's ranges (doc/crossings.md).

The loops bench steps the common-mode current of the transconductor's splitter, both LPF
splitters, the envelope's re-split splitter and the bias bank's shifter by 5% each, at rest and
under a 30 mV tone at CF, in steps of 0.2 us or less. A ring ratio of 0 means that no loop showed a
second peak above 2% of its largest excursion; LPF2's splitter reads 0.145 at rest at tt and
ff_hot. Under the tone each step stays on while the next loops step, so the later windows carry a
drift of the tone's waveform, which the post script does not remove.

The split start-up case at ff_hot still swings through LPF2's vq, and the startup bench runs at a
voltage tolerance of 10 uV. The swing is a relaxation through the k cascode on vq. A 10.7 pF
capacitor from vq to vdda removed it, but vq then came back from power-down so slowly that the
wake's envelope settled in 4.27 ms at ss_cold, so it was withdrawn
(doc/notes/core-startup-splitter-swing.md). `make overload` (outside CI, run with that capacitor
in place) found no splitter swing under a CF tone ten times the compression point at ff_hot and
ss_cold, but ienv came back within 1 dB of its rest only 3.45 and 3.89 ms after the tone, against
3 ms (doc/notes/core-overload.md). Both stay in signoff/pending.

A clean-clone run of .ci/run on this machine took 14.7 minutes on 8 cores, with 82.7
minutes of simulation runs in all (the wall time of each run folder under build/signoff, from its
run.sp or command.log.cmd to its last file, faults included): the 30 offset samples 13.5, wake
12.2, dr 10.9, startup 10.6, model 8.6, loops 6.0, tone 4.6, power 2.9, pd 2.7, ac 2.0, step 1.8,
the core's bench 1.0, the flow 1.0, and the planted faults of the channel 5.0. An earlier run on
the same circuits gave the same figures in 13.7 minutes and 76.4 run-minutes, and the latest, with
the wake bench's ienv figures added, in 13.5 minutes and 76.7 run-minutes. The release
candidate's run took about 153 run-minutes, and runs of the same work have differed by 25% from
one host state to another.

Four planted faults are patches that signoff applies to a copy: a capacitor unit of the core wired
to the wrong half (caught by LVS in signoff/core.toml), the bias bank's reference diode at half its
units (cf), the b taps at half their fingers in schematic and drawing alike (peak gain, with the
model's CF moving from 2047 to 1433 Hz at tt, doc/notes/fault-core-b-taps.md), and the sequencer's
precharge one clock period short (seq_bench, 270 failures). doc/datasheet.md is the macro's
datasheet.

## Release

No release is cut. signoff/pending holds six items: the whole channel drawn as one macro, which is
not built yet; the dynamic range, which misses 55 dB at ss_cold and ff_hot after three recorded
attempts (doc/notes/channel-dynamic-range.md); the transient stalls that held back its fix, which the circuit as it stands also meets with 1 fF added
on a tail node; the envelope's maximum cell, which keeps 2.9 UT of gate at ff, 70 C, below the 4 UT
that the design keeps for translinear devices, after three recorded attempts
(doc/notes/env-max-cell-gate.md, doc/crossings.md); the splitter swing in the split start-up at
ff_hot; and the envelope's recovery after an overload tone. The release waits until they are
mended, so `signoff run ... --release` was not run on either configuration.

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists, the sequencer library and the core's layout from source into build/ and runs the ac bench at the typical corner |
| `make test` | what CI runs: the build, the unit tests of the project's measurement code, `signoff run` on signoff/core.toml and signoff/channel.toml, and the pending list |
| `make layout` | draws the resonator core with layout/coch_core.py into build/layout/coch_core.gds |
| `make extract` | extracts the drawn core with `signoff extract` and merges its parallel fingers into build/extracted/coch_core.merged.spice, the netlist that both configurations simulate |
| `make plots` | makes doc/core_layout.png from the drawn core |
| `make block BENCH=... CORNER=...` | one block bench (benches/blocks) at one corner of benches/corners, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the channel's ac at the six crossings, outside CI (doc/crossings.md) |
| `make flow` | runs the kit's stock OpenROAD flow on coch_seq under build/flow and prints the routing violations, the worst setup and hold slack of the slow and fast corners and the fast corner's leakage |
| `make model CORNER=...` | the model bench at one corner: block runs, the model's CF in Icarus and the channel's ac |
| `make dead-state` | 30 ms of the channel from every node at 0 V with precharge skipped, at ss_cold and ff_hot, outside CI (doc/notes/channel-dead-state.md) |
| `make dr-step CORNER=...` | the dr bench beside a copy whose compression tones take half the step, at one corner, outside CI |
| `make overload` | a CF tone 20 dB above compression for 5 ms and then silence, at ff_hot and ss_cold on the extracted core, with the splitters' fastest swing and the envelope's recovery (doc/notes/core-overload.md) |
| `make model-curves` | the model's output and supply power against input level, with transistor spot checks, and a four-channel ladder (doc/model_level.png, doc/model_ladder.png) |
| `make datasheet` | draws the datasheet's curves into doc/ from the records of the last `make test`, with an ac run over temperature |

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
- Devices stand in rows (LPF1, the LPF1 taps, the LPF2 taps, LPF2), each row with a gate channel
  below and a drain channel above; each net has one Metal3 track in a channel and a Metal4 spine
  where its tracks are shortest in total. The halves of each LPF are drawn in mirrored order about
  their splitter, with the devices on the splitter node at the inner end.
- The four b taps are two blocks of ten fingers, ABCD DCBA, with the splitter taps and the input
  taps in the middle, and every splitter track keeps a free track on each side. This holds the
  wiring on each splitter node to 24 to 52 fF (doc/notes/layout-splitter-wiring.md).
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
Icarus Verilog (the sequencer's testbench and reset test), OpenROAD, Yosys and OpenSTA (the
sequencer's flow, from the stock OpenROAD-flow-scripts in $FLOW_HOME), KLayout, Magic and netgen
(through `signoff`), Python 3 with NumPy and pytest (matplotlib for `make datasheet`), and
`signoff`. `.ci/run` installs make, g++ and patch from Debian where they are missing and the Python
packages from PyPI, and checks for the rest.
