# Cochlear filter channel, IHP SG13G2: datasheet

One channel of a silicon cochlea for an always-on voice-wake front end. A class AB input
transconductor feeds a class AB log-domain resonator centred at 2 kHz (two low-pass filters coupled
by b = 20, Section 4.1 of "Active Bidirectional Coupling in a Cochlear Chip"), and an envelope
detector gives a current that a wake-up comparator can watch. Every bias follows one PTAT reference
current, so the centre frequency holds over temperature and a bank of channels is tuned by its
reference currents alone. A SystemVerilog sequencer clocked at 32.768 kHz wakes the channel from a
power-down state of a few nanoamps, precharges its filter capacitors and raises ready.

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

## Pins

| Pin | Block | Direction | Description |
|---|---|---|---|
| vdda | channel | supply | analog supply, 1.08 to 1.32 V |
| vss | channel | ground | common ground |
| iref | channel | input | reference current sunk from the pin, 10 nA at 27 C, PTAT |
| inp, inn | channel | input | differential input voltage, common mode 0.4 V (0.3 to 0.5 V) |
| bias_en | channel | input | from coch_seq, high turns the bias on and releases the clamps |
| pre_en | channel | input | from coch_seq, high ties every filter capacitor to its replica voltage |
| iout_p, iout_n | channel | output | copies of the resonator's output pair Io+ and Io-, sourced into the next stage |
| ienv | channel | output | envelope current, sourced into the next stage, valid while ready is high |
| clk | coch_seq | input | 32.768 kHz clock |
| rst_n | coch_seq | input | reset, asynchronous assertion and synchronous release |
| en | coch_seq | input | wake request from the microcontroller, asynchronous |
| ready | coch_seq | output | high once the channel is precharged and running |

The outputs are meant for a current-input stage. Every figure below is taken with each output
driving a diode-connected sg13_lv_nmos of 0.5 um by 0.13 um, and with each input driven through
10 kOhm with 0.2 pF at the pin.

## Operating conditions

| Quantity | Min | Typ | Max |
|---|---|---|---|
| vdda (and the sequencer's vddd) | 1.08 V | 1.2 V | 1.32 V |
| Temperature | 0 C | 27 C | 70 C |
| iref | | 10 nA at 27 C, proportional to absolute temperature | |
| Input common mode | 0.3 V | 0.4 V | 0.5 V |
| clk | | 32.768 kHz | |

The three corners of every figure are tt (1.2 V, 27 C, typical passives), ss_cold (1.08 V, 0 C, slow
transistors, wcs capacitors) and ff_hot (1.32 V, 70 C, fast transistors, bcs capacitors).

## Power states

| State | bias_en | pre_en | ready | Channel |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | bias off, every filter and smoother capacitor clamped to vdda, outputs cut off |
| PRECHARGE | 1 | 1 | 0 | bias on, every capacitor tied to a replica of its resting voltage, ienv held off between the edges below |
| SETTLE | 1 | 0 | 0 | replicas off, the filters run from the precharged state |
| READY | 1 | 0 | 1 | running |

The sequencer passes en through two flip-flops, holds PRECHARGE for 4 clock periods and SETTLE for
1, and then raises ready, so ready rises 7 to 8 periods (213 to 244 us) after en. When en falls,
ready falls with the synchronised enable and the bias turns off one period later, within 3 periods
of the fall of en. rst_n low forces OFF at once, with no clock. The test tone may be present before
en rises: the envelope is then within 1 dB of its final value within 3 ms of enable.

ienv is valid once ready is high. Both edges of PRECHARGE reach it. As bias_en and pre_en rise
together, ienv swings by +5.7 and -7.9 nA at most for about 30 ns. As pre_en falls, one clock period
before ready rises, ienv carries a spike that peaks at 226 nA at tt, 6.5 nA at ss_cold and 266 nA at
ff_hot. The spike is 6 to 17 ns wide at half its height, stays above 2 nA for 76 ns at most and
carries at most 2.7 fC in its first microsecond. At most 0.46 us after its peak, ienv is within 0.1
nA of its value when ready rises. For comparison, ienv ends the same run at 0.90, 0.54 and 0.92 nA
with the test tone. The run without the tone shows the same two edges. A wake comparator that
watches ienv must therefore be gated by ready. The wake bench prints the largest and the lowest ienv
between enable and ready and the lead of the largest on ready (ienv_before_ready_max_na,
ienv_before_ready_min_na, ienv_max_lead_us). The widths, charges and settling above were read from
its records (wake.dat and wake_quiet.dat). All of these come from the clean-clone run behind the
characteristics below: extracted core, sequencer in d_cosim, loads as above.

## Characteristics

Min and max are over the three corners, and typ is tt. The transistor figures come from the
clean-clone run of .ci/run on the circuits as they stand (`signoff run signoff/channel.toml`, which
ended SIGNOFF OPEN with the dynamic range in signoff/pending), with the resonator core simulated
from its extracted layout (Magic, every wiring capacitor, parallel fingers merged) and the other
blocks from their schematics with estimated wire loads. The model's come from `signoff sim signoff/channel.toml model --corner C`.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Centre frequency | 1817 | 1978 | 2172 | Hz | extracted core |
| Centre frequency over 0 to 70 C at tt | 1960 | 1978 | 1988 | Hz | extracted core, `signoff sim ... ac --corner tt --at temp=0,27,70` |
| Centre frequency over 1.08 to 1.32 V at tt | 1975.6 | 1977.9 | 1980.0 | Hz | extracted core, doc/crossings.md |
| Peak gain over DC | 7.65 | 7.80 | 8.37 | dB | extracted core |
| Selectivity, envelope rise at CF over 4 CF, 14.03 mV tone | 39.8 | 45.4 | 46.0 | dB | extracted core |
| Ringing, second peak over first after a small step | 0.252 | 0.258 | 0.286 | | extracted core |
| 1 dB compression at CF, differential peak | 21.1 | 31.0 | 31.0 | mV | extracted core |
| Input noise, 100 Hz to 10 kHz | 28.8 | 31.3 | 33.7 | uV rms | extracted core, from .noise |
| Dynamic range (55 dB required; not met at ss_cold and ff_hot) | 54.29 | 56.91 | 56.91 | dB | extracted core |
| Quiescent differential output, sigma over Iq (ss_cold, 30 samples) | | 9.39 | | % | extracted core, schematic mismatch of the other blocks |
| Spread of the quiescent output current, sigma of ln(Iq / design Iq) | | 0.103 | | | same run |
| Active power with the test tone, 1.2 V | | 223 | | nW | extracted core |
| Power-down current of vdda, reference off, ff_hot | | | 4.92 | nA | extracted core |
| Enable to ready | 227 | 227 | 227 | us | extracted core and sequencer in d_cosim |
| Envelope within 1 dB of its final value after enable | 2.05 | 2.27 | 2.77 | ms | extracted core |
| Envelope pedestal, no tone | 0.19 | 0.25 | 0.34 | nA | extracted core |
| Envelope rise at the test tone (20 dB below compression at CF) | 0.36 | 0.64 | 0.64 | nA | extracted core |
| Largest ienv between enable and ready (spike as pre_en falls, one clock period before ready) | 6.5 | 226 | 266 | nA | extracted core |
| Start-up with precharge skipped, capacitors at the rails | 9.54 | 13.0 | 13.0 | ms | extracted core |
| Model CF against the transistors | 3.19 | 3.53 | 3.76 | % | model and extracted core |
| Supply current in PRECHARGE, SETTLE and READY, no tone, tt | | 391, 156, 175 | | nA | block runs of the model bench |
| Sequencer: routing violations, worst setup and hold slack | | 0, 24412.7 ns, 0.091 ns | | | stock OpenROAD flow, slow and fast Liberty, 5% derate |
| Sequencer leakage, fast Liberty corner (-40 C) | | 27.6 | | nW | OpenROAD flow, not counted |
| Core area | | 0.139 | | mm2 | drawn core |

The test tone of the wake, power and power-down runs sits at the CF found by an ac analysis in the
same run, 20 dB below the 1 dB compression point that the same run finds at its corner: 3.10, 2.11
and 2.67 mV at tt, ss_cold and ff_hot. The compression search runs its tones in second-order Gear
at 1 us steps and compares them with the ac gain at CF of the same deck; halving the step moves the
ss_cold point by 0.04% (`make dr-step`). The selectivity tone, 14.03 mV, lies 3.5 dB below the
ss_cold compression point. The curves below were drawn from the records of the same clean-clone
run. In power-down at ff_hot the kit's buffer cells between the sequencer and the channel draw a
further 10.8 nA from vddd, which the specification does not count.

## Curves

The curves are drawn by `make datasheet` (benches/post/datasheet.py) from the records of the runs
named in the table above, with CF over temperature from `signoff sim signoff/channel.toml ac
--corner tt --at temp=0,27,70`, and the model's by `make model-curves` (model/curves.py).

![Response at the three corners](datasheet_response.png)

The differential response iout_p - iout_n over its DC value at each corner, with the model's tone
responses beside it. The model peaks 3.2 to 3.8% higher. At tt and ff_hot most of that comes from
the extraction's coupling of LPF1's output to LPF2's capacitor nodes outside the b taps, which the
model's open-loop block runs cannot carry (doc/notes/model-cf-open-loop.md).

![Output and noise against level](datasheet_level.png)

The output at CF against the CF input, from the dr bench's tone runs, with the ac gain at CF
(dotted) and the input-referred noise (crosses) at each corner. The dynamic range runs from the
noise to the 1 dB compression point.

![Output, envelope and supply power against level, model](model_level.png)

Output, envelope and supply power against the CF input level from the model at tt, with transistor
spot checks at three levels (doc/model.md). The power grows with level through the b taps, whose
currents follow the signal in LPF1.

![Wake](datasheet_wake.png)

en, ready and ienv at tt with the test tone applied before enable, against the same run without the
tone. The two lines at 0.27 and 0.40 ms are the edges of PRECHARGE (see Power states), clipped by
the scale. Inside PRECHARGE, away from its edges, ienv stays below 0.004 nA. Its rise over the
no-tone run is within 1 dB of its final value 2.27 ms after enable.

![CF over temperature](datasheet_temperature.png)

CF at tt from 0 to 70 C. The reference is PTAT, so I-tau over UT holds and CF moves by 1.4%.

![Offset](datasheet_offset.png)

The quiescent differential output over the design Iq for the 30 mismatch samples at ss_cold.

![Core layout](core_layout.png)

The drawn resonator core, 0.139 mm2, with the 4 by 4 common-centroid capacitor array.

## Not met or not measured

- The dynamic range misses 55 dB at ss_cold (54.29 dB) and ff_hot (54.97 dB). The core loses its
  resting peaking by about 0.8 dB as soon as LPF1 runs class AB, and the input pair's tanh takes the
  rest. An input pair built as a multi-tanh doublet read 58.37 dB at ss_cold in a whole channel run
  on the extracted core, but it is not in the circuit, because every drawing of it stopped another
  bench's run (a timestep too small, or an operating point off the live state), and the circuit as
  it stands stops three benches with 1 fF added on a tail node (doc/notes/channel-dynamic-range.md).
- The stretch rows are missed: the dynamic range reaches 56.91 dB at best against 65 dB, and the
  power-down current reads 4.92 nA against 2 nA.
- The envelope's maximum cell keeps 2.9 UT of gate at ff, 70 C, below the 4 UT kept for
  translinear devices. No row fails with it (doc/crossings.md).
- Only the resonator core is drawn. The transconductor, bias bank, envelope and control blocks are
  simulated from their schematics with estimated wire loads.
- ngspice's devices are silent in a transient, so the noise figure comes from .noise on the settled
  channel, and the envelope's ripple with noise was not simulated.
- Mismatch was run only at ss_cold (30 samples), and the temperature sweep only at tt. Levels above
  36 mV and the response of a bank come from the model alone.

## Tiling a bank

Every current of the channel is a fixed ratio of iref: I-tau is iref/20, Iq and the transconductor's
tail follow the same mirror bank, and the capacitors are fixed. CF is set by I-tau over C n UT, so a
channel tuned by another reference current is the same macro at another frequency, with its power
scaled by the same ratio. A bank along an exponential I-tau ladder therefore places identical
macros side by side and feeds channel k with iref_k = iref_0 r^k, where r is the ratio of neighbouring
centre frequencies (r = 2^(1/4) for four channels an octave). The reference currents can come from a
single PTAT source through a ladder of mirrors or a subthreshold gate line, and every channel can
share one sequencer, whose bias_en and pre_en fan out to every channel's pins. Only the 10 nA point
has been simulated on transistors. At much lower reference currents the leakage onto the filter
capacitors grows against I-tau, and at much higher ones the devices leave weak inversion, so a
ladder far from 2 kHz needs its own corner runs.

![Four channels on a ladder, model](model_ladder.png)

The model's response of four channels whose I-tau steps by the square root of 2, at tt. Every
current of the model scales with its reference, so the gain below CF steps with the ladder as well.
