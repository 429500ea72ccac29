# Channel model

model/coch_channel.sv is a real-number SystemVerilog model of the analog channel. It follows the
circuit's own equations at a fixed step of 0.5 us and runs in Icarus (iverilog -g2012). Its
parameters are module parameters, and the model bench measures every one of them from block runs
at the corner that it judges.

## Equations

Currents scale with iref / iref_ref and time constants with its inverse, so a channel on another
reference (a rung of an I-tau ladder) keeps its Q and moves its CF in proportion.

- Transconductor: J = gm vlin tanh((inp - inn) / vlin).
- Geometric-mean splitters (the input lines, and the splitter at the input of each LPF): the node
  voltage v, in units of n UT, follows split dv/dt = J / (2 Iq) - sinh(v), so at rest
  x+ - x- = J and x+ x- = Iq^2 with x = Iq exp(+-v). The node's pole at rest is split, and it
  speeds up as the signal grows, as the splitter node of the circuit does.
- Each half of an LPF is the class A log-domain integrator tau dI/dt = gain x - I.
- Coupling of Section 4.1 of "Active Bidirectional Coupling in a Cochlear Chip": LPF1 takes
  J1 = Io - Iin and LPF2 takes J2 = Iin - b Is, with Is = I1+ - I1- and Io = I2+ - I2-.
- Envelope: the difference Io+ - Io- is split again, with e+ - e- = env_tap (Io+ - Io-) and
  e+ e- = (env_pedestal / 2)^2. The smoother averages twice the larger half with env_tau, so ienv
  rests at env_pedestal.
- Supply: each state draws its measured current. In SETTLE and READY the current grows with the
  signal by the copies of each line that draw from vdda: five on each input line (the gm's splitter
  diode and four core taps), 2b on each g1 line, the splitter device of each LPF half, four on each
  g2 line (two LPF1 taps, the output copy and the envelope's taps), and the envelope's own pair.

Splitter nodes are stepped by backward Euler, because their time constant falls as exp(-|v|), and
the halves and the smoother by their exact exponential. LPF2 takes the Is of the same step, which
keeps the loop's delay at one step: a step of 0.5 us moves CF by 0.1% against 0.1 us.

## Ports and power states

| Port | Type | Meaning |
|---|---|---|
| vdda | input real | analog supply, V; below vdda_min (1.0 V) every current is zero |
| iref | input real | reference current, A (10e-9 at 27 C) |
| inp, inn | input real | input voltages, V (common mode 0.4) |
| bias_en, pre_en | input logic | from the sequencer |
| iout_p, iout_n, ienv | output real | output currents, A |
| i_vdda | output real | supply current of the present power state, A |
| state | output logic [1:0] | 0 OFF, 1 PRECHARGE, 2 SETTLE, 3 READY |

| State | Entered when | Filters | Outputs | i_vdda |
|---|---|---|---|---|
| OFF | bias_en is not 1 | every capacitor at vdda, no current | all zero | i_off |
| PRECHARGE | bias_en and pre_en high | each half held at its quiescent current | iout at Iq2, ienv zero | i_precharge |
| SETTLE | pre_en falls with bias_en high, or bias_en rises with pre_en low | free | live | i_settle and the signal's share |
| READY | settle_s (25 us) after SETTLE began, with no change of the inputs | free | live | i_ready and the signal's share |

A rise of pre_en returns to PRECHARGE from SETTLE or READY. Outputs follow a change of state at
once, not at the next step. An unknown bias_en counts as low, so the state is never unknown.
The model's ienv has no counterpart of the circuit's spike as pre_en falls (datasheet, Power
states); both are valid once ready is high.

## Parameters and the block runs

The model bench (`model` in signoff/channel.toml, model/bench.py) runs at each corner of the
configuration and simulates through the header and netlist that signoff gives it. That netlist holds
the core's extraction, in which the LPF leaves are flattened, so no schematic leaf is used: every
LPF figure comes from the extracted core, and the other blocks from their schematics.

- A transconductor deck (coch_ctl, coch_bias, coch_gm, each line loaded with the core's four 4 pU
  taps) sweeps the input for gm and vlin (the tanh whose 1 dB compression matches the transfer's),
  reads Iqs at rest and fits split_in to the line current's ac response.
- The block deck runs the whole channel with the core's loop taps split (model/blocks.py). The
  original of each tap keeps its gate on g1 or g2, so each LPF output carries its load as in the
  core, and its drain is held at the DC voltage of the node that it feeds and read there. A copy on
  that node takes its gate from an open line. A settling transient runs the core itself through
  precharge, and the small-signal pass opens the loop for ac alone. Newton starts that pass from
  the state at the end of the settling pass, and the second envelope below is left out of it
  (doc/notes/model-bench-loop-copies.md, doc/notes/model-bench-ss-cold.md).
  - tau1 and split1: two-pole fit of LPF1's open-loop response (b taps over -Iin), 100 Hz to 10 kHz;
    gain1 is its DC gain over b.
  - tau2, split2 and gain2: the same for LPF2 (output copies over Iin).
  - b: current of the b taps over one full-scale LPF1 tap on the same gate and drain voltage.
  - iq1 and iq2: that unit tap's current and the geometric mean of the outputs at rest.
  - env_pedestal: ienv at rest on the core's own lines. env_tau and env_tap: a second envelope on
    bench lines at Iq2 whose difference steps by 2 Iu at 1.5 ms.
  - i_precharge, i_settle and i_ready: the channel's own vdda current from 100 to 160 us (precharge),
    165 to 190 us (after release) and over the last 0.5 ms of the 3.5 ms settling pass.
  - i_off: a pass that ramps the supplies with the bias and the reference off, read 1 to 2 ms later
    (doc/notes/model-bench-powerdown.md).
- No parameter comes from the channel's CF or peak gain. The channel's ac deck (the content of
  benches/ac.sp) gives the channel's CF alone. The bench then finds the model's CF from a coarse and a fine sweep of 16 small tones (0.5 mV) each in
  Icarus, and prints cf_err_pct = 100 |model CF - channel CF| / channel CF with every parameter.

A run takes about 4 minutes of one core at tt, 3 at ff_hot and 4.5 at ss_cold.

## Results

| Corner | Model CF (Hz) | Model peak (dB) | Channel CF (Hz) | Channel peak (dB) | cf_err_pct |
|---|---|---|---|---|---|
| tt | 2047.7 | 8.15 | 1977.9 | 7.80 | 3.53 |
| ss_cold | 1874.8 | 8.75 | 1816.8 | 8.37 | 3.19 |
| ff_hot | 2254.1 | 8.05 | 2172.4 | 7.65 | 3.76 |

Each row is one run of `signoff sim signoff/channel.toml model --corner C` (model against the
channel with the extracted core). The model sits above the channel at tt and ff_hot because the
extraction couples LPF1 to LPF2 outside the b taps (doc/notes/model-cf-open-loop.md). It sits
above at ss_cold too, which was not traced separately. Since the second envelope left the
open-loop pass, the model's CF reads 0.6 Hz higher at tt and 0.8 Hz higher at ff_hot (cf_err_pct
3.50 and 3.72 before). tau2 and gain2 moved by about 1e-4, the operating point's reltol, and we did
not separate that from the gate load of the envelope that left.
The figures below are the parameters as the bench prints them (SI units scaled as named, model).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_ns | 178.44 | 169.09 | 191.03 |
| vlin_mv | 65.968 | 60.595 | 76.188 |
| iqs_na | 1.9479 | 1.6882 | 2.4099 |
| split_in_us | 4.9925 | 5.0243 | 4.8769 |
| tau1_us | 331.69 | 360.94 | 294.19 |
| split1_us | 1.5402 | 3.0228 | 1.4711 |
| gain1 | 0.99465 | 0.97873 | 0.97673 |
| iq1_na | 0.50266 | 0.4256 | 0.59979 |
| b | 19.999 | 19.983 | 19.998 |
| tau2_us | 347.75 | 376.1 | 315 |
| split2_us | 1.0893 | 2.7805 | 1.0155 |
| gain2 | 0.99404 | 0.98702 | 0.98447 |
| iq2_na | 4.0251 | 3.5123 | 4.883 |
| env_pedestal_na | 0.25076 | 0.18986 | 0.33524 |
| env_tau_us | 454.46 | 501.19 | 386.81 |
| env_tap | 0.48597 | 0.43779 | 0.49545 |
| i_off_na | 0.56844 | 0.11812 | 4.9538 |
| i_precharge_na | 391.33 | 276.28 | 509.04 |
| i_settle_na | 155.78 | 109.28 | 195.28 |
| i_ready_na | 174.84 | 152.55 | 212.22 |

## Curves

`make model-curves` runs the model bench at tt and then model/curves.py, which draws
doc/model_level.png (output at CF, envelope and supply power against input level, from the model,
with transistor spot checks at three levels) and doc/model_ladder.png (four channels whose
reference steps by root 2, so that their I-tau forms an exponential ladder; every other current
of a channel follows its reference too, so the low-frequency gain steps with it). The model's tones
sit at the model's CF and the spot checks at the channel's (2047 and 1978 Hz at tt). The spot checks run the
channel held active as in the ac bench, settle it for 8 ms, then apply a tone at the channel's CF
for 6 ms and read the tone's amplitude in Io+ - Io-, the mean ienv and the mean vdda power over the
last 1 ms. At tt they read:

| Input, peak differential | Io+ - Io- at the tone | ienv | vdda power |
|---|---|---|---|
| 2.8 mV | 1.157 nA | 0.778 nA | 228 nW |
| 14 mV | 5.51 nA | 3.52 nA | 412 nW |
| 35 mV | 12.90 nA | 8.57 nA | 809 nW |

These are transistor figures (extracted core), from model/curves.py --spot after the tt run above.
The power bench reads 221 nW at the 2.8 mV test tone with the sequencer, so the spot check agrees
with it. Power grows with level mostly through the b taps, which copy LPF1's class A common mode
twenty times.
