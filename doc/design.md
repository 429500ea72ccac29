# Channel design

## Signal path

The input pair turns the differential input voltage into a current, and a geometric-mean splitter
turns that current into the class AB pair Iin+ and Iin-, with Iin+ Iin- = Iqs^2. Between blocks a
class AB pair travels as two gate lines, at which pMOS taps with their source at vdda reproduce the
two currents. A block that reads a line builds its own taps and loads the line only with gates.

| Line | Source | Full-scale tap | Quiescent current at 27 C |
|---|---|---|---|
| gin_p, gin_n | coch_gm | 4 pU | Iqs = 2 nA |
| g1_p, g1_n | LPF1 capacitors | 1 pU | Iq1 = 0.5 nA |
| g2_p, g2_n | LPF2 capacitors | 8 pU | Iq2 = 4 nA |

The unit pU is one sg13_lv_pmos of W = 1 um and L = 8 um. A pU on vbp sources Iu = Iref/20, and an
nU (four sg13_lv_nmos of W = 0.3 um and L = 0.13 um in series) on vbn sinks Iu. Every bias current
scales with the PTAT reference, so CF, set by I-tau over C n UT, holds over temperature.
Sub-nanoamp sources are pMOS. The few sub-nanoamp sinks are series stacks of short nMOS, whose
threshold is high enough that a diode of them keeps 4.5 UT at 0.5 nA at ff_hot, and their drains
are held near the voltage of the diode that defines them, because short devices change their
current with drain voltage. The sinks that set Iq in the core are 16 devices of 1.2 um by 0.13 um
in series (the W/L of an nU at 16 times its area), copied from a local diode of the same stack.
Multiples of a unit are built from fingers of the unit's own width and length, never from an
instance multiplier.

## Resonator

The core realises equations 4 and 5 of Section 4.1 of "Active Bidirectional Coupling in a Cochlear
Chip" with b = 20. With tau1 = tau2 = tau,

    Io/Iin = (1 + b + tau s) / (tau^2 s^2 + 2 tau s + 1 + b)

which peaks at omega tau = 4.37 with 7.6 dB over the DC gain of 1, so CF = 2 kHz needs tau = 348 us.

Each LPF is two halves in push-pull. Section 4.3 of the paper asks for
tau (I+ - I-) s + (I+ - I-) = Iin+ - Iin- and holds I+ I- at Iq^2, with V+ the source-gate voltage
of the pMOS that carries I+ across a capacitor returned to vdda. We keep that capacitor sense and the
differential law exactly, but the paper's normaliser by I+ + I- cannot be built here: a normalising
pair loads its own common node with every input device, and the alternative needs sub-nanoamp nMOS
mirrors, which leak when hot and match poorly in this kit. We therefore put the geometric-mean law
on the input of each LPF and run each half as a class A log-domain integrator.

- The splitter node s of a half carries the drain of a pMOS Da with current x and a common-mode
  pMOS in its own well that draws Iq^2/x. With J the net current sunk out of s and exactly -J out of
  the other half's node, x - Iq^2/x = J, so x+ x- = Iq^2 and x+ - x- = J.
- Da is a fingered copy of the tap that reads g, but its gate is driven by a pMOS follower on s
  (own well, fed with I-tau for each of its fingers), so s sits one follower drop below a plain
  diode: about 9 UT below vdda at ff_hot instead of 4.8 UT. The taps into s then run saturated,
  and Da runs at the tap's current density, so the loop below holds over the whole signal range.
- The pull device (a pMOS in its own well from g to vss) takes its gate from s. It and the
  follower use small fingers (0.5u/4u), because gate area on s delays the b loop. The follower drop
  stands in the loop where a level-shift diode would, so the pull carries I-tau x / I with the push
  of I-tau into g. With V = vdda - g and I the full-scale tap current, tau dI/dt = x - I with
  tau = C n UT / I-tau.
- Differentially, tau d(I+ - I-)/dt = J - (I+ - I-), the first law of Section 4.3 exactly. At DC,
  I+ I- = x+ x- = Iq^2, which is the second law's steady state; its dynamics differ.

Every input current reaches a splitter node twice, once sourced by a tap into one half and once sunk
through an nMOS mirror out of the other, so the two halves see exactly opposite net currents and the
input's common mode never reaches the capacitors. LPF1 takes J1 = Io - Iin and LPF2 takes
J2 = Iin - b Is, with the b taps 20 times the full-scale tap of g1.

Because LPF1 runs at Iq1 = 0.5 nA under about 6 nA of common tap current, a mismatch of 0.3% between
what reaches k and what reaches s already moves LPF1's gain by 2%. Three details keep the two paths
equal:

- The k taps reach the mirror through a pMOS cascode on vq, which holds them at about the voltage of
  s, so both tap groups see the same drain voltage and junction leakage.
- The mirror stacks (12 devices of 3.6 um by 0.13 um) sit under two cascodes on each side. The
  upper pair is gated by the mirror input, so the output side's lower cascode sees the drain of the
  input side's, and both stacks see the same drain.
- The Iq sink copies a local line under the same two cascodes, so Iq follows the pU and the sink's
  drain sits at the diode's whatever vq does. The line is a copy of the sink itself, finger for
  finger, fed by as many pU as the sink has fingers (one in LPF1, eight in LPF2), because a
  one-finger line in LPF2 set most of the spread of Iq under mismatch (doc/notes/core-iq-spread.md).

LPF2's vq is a class A node that only the reference diode restores, and the pair's gates couple
the splitter nodes into it. When the b taps carry tens of Iq2, as in a start-up from split rails, k2
runs so close to vdda that the k taps go into triode, and vq then sets the k mirror's current
through the cascode on vq. That loop swings at about 100 kHz in the split start-up at ff_hot on the
extracted core. A 10.7 pF capacitor from vq to vdda removed the swing but was withdrawn, because vq
then took milliseconds to reach its resting value after power-down and the wake's envelope settled
too late at ss_cold (doc/notes/core-startup-splitter-swing.md).

## Precharge and capacitors

Each half's capacitor is four cap_cmim units of 28.1 um (1.18 pF), sized so that CF sits near
2 kHz on the extracted core. During precharge each capacitor is tied through a pMOS switch to a
replica diode of 80 tap units carrying 40 nA, the current density of g at rest. The replica's sink
copies a line of its own geometry: while pre is high, ten pU feed a one-finger diode of four
1.2 um devices in series, and each half's sink is the same stack in eight fingers. The line draws
nothing outside precharge, and the core takes no vbn.

## Layout

The core is drawn by layout/coch_core.py and signed off in signoff/core.toml. The sixteen
capacitor units form a common-centroid array in which every half has one unit in each row and each
column and the two halves of an LPF sit mirrored. The devices stand in rows with a gate channel
below and a drain channel above each row, the halves of each LPF in mirrored order about their
splitter. Every device keeps its schematic finger width, and multi-finger series stacks are drawn
as parallel rows strapped at every inner diffusion.

The splitter nodes s carry the b loop's most sensitive pole, because they run at a few nA, so the
layout keeps their wiring short and quiet:

- The rows run LPF1, the LPF1 taps, the LPF2 taps and LPF2, so each s net spans only its own LPF's
  rows and the tap row next to them.
- In each half the devices on s (the s mirror output, the pull device, the follower and the
  splitter diode) sit at the inner end, next to the splitter.
- The b taps are two blocks of ten fingers each (ABCD DCBA) with the s taps and the input taps in
  the middle.
- The s tracks keep a free track on each side.

The extracted core then carries 24 to 52 fF of wiring on each s node (Magic, `make extract`), where
the first drawing had 50 to 134 fF.

## Envelope

The halves of LPF2 carry a common mode that follows the magnitude of LPF2's input
(1 + tau s) Io rather than of Io, because the class A halves average their splitter currents. The
envelope detector therefore first rebuilds a class AB pair from the difference Io+ - Io- alone, with
a geometric-mean splitter of the same form as the core's, and so never sees that common mode. A
two-cell current-mode maximum picks the larger half of the rebuilt pair, and a class A log-domain
smoother of the same form as a filter half, with I-tau/2 and 3.75 pF, averages it near 300 Hz.

The rebuilt pair rests at Qe^0.5 = Iu/4 (0.125 nA at 27 C), far below the taps' Io/2 of 2 nA, so
that the rectified signal dominates the output. The maximum cell copies twice the larger half to the
smoother, and ienv rests at a pedestal of Iu/2. At the test tone Io+ - Io- peaks near 1.1 nA at tt,
and the mean of the larger half then exceeds its rest value by more than its own rest value. The wake
bench prints that ratio of the rise to the no-tone pedestal (2.00 at tt, 1.74 at ss_cold and 1.48 at
ff_hot, schematic), which must be at least 1 at every corner.

- Qe comes from a 1 nU sink (a copy of the vbn diode's stack under a long cascode whose gate hold_e
  sits one pMOS drop above vbn) through two pMOS diodes of W/L 1/16, MRA and MRB. The splitter
  devices and the rectifier taps are W/L 1/64, so that at 0.14 nA they keep 4 UT at ff_hot.
- The k and e mirrors are twelve 1.2 um / 0.13 um devices in series under 0.15 um / 10 um cascodes.
  Narrower stacks sit at a higher Vgs, so their drains keep 4 UT at ff_hot and the mirror gain stays
  within 1% of unity. Any gain error appears as a common mode of both halves and raises the pedestal.
- The output copy MOUT reaches ienv through MOE, a pMOS switch that is off while pre is high. ienv
  therefore stays off inside PRECHARGE, and the steps of the smoother node do not reach it there. The
  edges of the state do reach it: a swing of a few nA for about 30 ns as PRECHARGE begins, and a
  spike as pre falls, one clock period before ready (226 nA peak and 2.3 fC at tt, from the
  clean-clone wake records). The spike is the charge that MOUT leaves on MOE's source node while MOE
  is off, which enters the load as MOE turns on (note "Envelope output pulled negative at the bias_en
  edge", Results). The datasheet gives the figures at each corner. ienv is valid once ready is high.
- In power-down MFU ties the foot of the splitter and its mirrors to vdda, so that every node there
  rests at vdda instead of floating on femtoamps. The maximum cell's 1 nU stacks run near 3 UT of
  gate at ff_hot, which only shifts com, because M3 copies them at the same gate
  (doc/notes/env-max-cell-gate.md).

The pedestal is a small difference of mirror currents, so it is sensitive to mismatch of the k and e
stacks (sigma Vt near 2.8 mV each). No row bounds it, and no mismatch run of the envelope was made.

## Bias and control

The mirror bank and the envelope have no self-biased loop with a zero-current state: every loop in
them is fed by iref, vbp or vbn, so their DC operating point converges from a cold start without
guesses. The env_op block bench (bias bank and envelope together) checks that at tt, ss_cold, ff_hot
and the crossings ss, 0 C, 1.32 V and ff, 70 C, 1.08 V, and compares the point with a transient
started from it.

The core has no such state either, because each splitter draws Iq^2 / x from its node while the Iq
line runs from vbp. From every node at 0 V, with precharge skipped, the whole channel reaches its
live state within 2.71 ms at ss_cold and 2.02 ms at ff_hot (`make dead-state`), so no start-up aid
is drawn. Newton alone does not find that state for the whole channel at tt and ss_cold, although it
finds the PRECHARGE state, so the benches reach the live state as the sequencer does, from
PRECHARGE through a short SETTLE (doc/notes/channel-dead-state.md).

While active, act holds the gates of every power-down footer at the full supply. Their gate current
passes through the driver MAP and is the control block's largest draw at ff_hot.

## Power states

| State | bias_en | pre_en | What happens |
|---|---|---|---|
| OFF | 0 | 0 | vbp at vdda, vbn at vss, every filter and smoother capacitor clamped to vdda, output copies cut off |
| PRECHARGE | 1 | 1 | bias on, every capacitor tied to a replica of its resting voltage, replicas draw current, ienv held off |
| SETTLE | 1 | 0 | replicas off, filters run from the precharged state |
| READY | 1 | 0 | ready high |

The sequencer synchronises en with two flip-flops, holds PRECHARGE for 4 periods of the 32.768 kHz
clock and SETTLE for 1, then raises ready, so ready rises 7 to 8 periods after en. When en falls,
ready falls with the synchronised enable and the bias goes off one period later.

## Sequencer testbench

tb/coch_seq_tb.sv runs coch_seq in Icarus with the channel's real-number model (coch_channel) on
its outputs and a 32.768 kHz clock. A process in the testbench follows the sequencer's law from
clk, rst_n and en alone: en passes two synchroniser flip-flops and the state acts on it at the
next edge, PRECHARGE lasts 4 periods and SETTLE 1, ready follows the synchronised en, and rst_n
clears everything at once and is released through two flip-flops. The outputs are compared with
the law 1 ns after every rising edge and after every assertion of rst_n. Separate checks hold the
law's own statements without that process:

- the outputs change only on a rising clock edge or while rst_n is low
- pre_en stays high for exactly 4 clock edges and ready rises on the edge after pre_en falls
- the outputs are all low on the third edge after en falls, and ready falls before bias_en
- ready is high only while the model is in READY, pre_en only while it is in PRECHARGE, and the
  model is OFF whenever bias_en is low

| Cases | Variants |
|---|---|
| wake from OFF, then en dropped in READY | en changed with the clock high and low |
| en pulses in OFF | between two edges, and sampled by 1, 2 or 3 edges |
| en dropped in PRECHARGE (each of its 4 periods), SETTLE and READY | both clock phases, en left low or raised again after 1 or 2 periods |
| rst_n asserted in PRECHARGE, SETTLE and READY with the clock running | both phases, en low or high at the release |
| rst_n asserted and released with the clock stopped | stopped high and low |
| en held through a clock stop in each PRECHARGE period, SETTLE and READY | stopped high and low |
| en dropped while the clock is stopped | |

Every failure prints one line with the case, the time and what was expected, and the bench ends
with `failures = N`. A run with fewer than 1000 checks counts as a failure.

tb/coch_seq_reset_tb.sv drives X and Z on clk, en and rst_n until rst_n is asserted, keeps clk and
en stepping through X, Z, 0 and 1 while it is low, then releases it with en low and a running
clock and wakes the sequencer once. It counts every output bit that is X or Z 1 ns after each
clock edge of the 20 periods after the release (unknown_outputs). Note that Verilog's
X-optimism hides an unreset state, count or active_q register in this RTL (an unknown case
selector takes the default branch, and ready is gated by the synchronised en, which the reset
clears), so the
test catches an unreset output register only. tb/run.sh compiles either bench with
`iverilog -g2012` and fails when compilation or simulation fails or the figure is missing.

## Sequencer layout

coch_seq goes through the stock OpenROAD flow for ihp-sg13g2 (`make flow`, configuration and
constraints in flow/). The flow repairs both the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
Liberty corners, with a hold margin of 0.1 ns. The design is 13 flip-flops and about 20 gates, so
the core is set by the platform's power grid rather than by the cells: a 60 um core in a 100 um die
(doc/notes/seq-flow-floorplan.md). The following settings depart from the platform's defaults:

- routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global
  routing layer adjustment of 0.3
- clock tree clusters of 8 sinks at most, for the Liberty fanout limit of 8
- filler cells without decaps, placed before detailed routing so that the router sees them

The constraints time the 32.768 kHz clock with 0.1 ns of uncertainty, a fifth of the period as
input delay on en and rst_n and as output delay on bias_en, pre_en and ready (0 for hold), and
derates of 5% early and late. en and the release of rst_n pass through their own two-stage
synchronisers, so their timing only matters at the first stage.

The figures are read from a separate OpenSTA session for each corner on the routed netlist and the
flow's extracted SPEF, with the clock propagated.

| Figure | Value | Corner |
|---|---|---|
| Detailed routing violations | 0 | |
| Worst setup slack | 24412.7 ns | slow |
| Worst hold slack | 0.091 ns | fast |
| Leakage | 27.6 nW | fast (-40 C) |

These come from `signoff sim signoff/channel.toml seq_flow --corner tt` on the routed layout with
the flow's extracted parasitics. Leakage at the slow corner (125 C) is 57.1 nW. The fast Liberty is
characterised at -40 C, so its leakage understates the sequencer's at 70 C.
