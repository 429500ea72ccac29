Wake from power-down, with the test tone applied before enable and without it
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/clock.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/tone_level.spice
.param power_on = 1 bench_hold = 1 tone_scale = 1

* STIMULUS
* The reference rises with the supplies in the settling and sleep passes. The no-tone run keeps the
* tone 80 dB down (tone_scale), because with the input exactly at rest the two rectifier cells tie
* and the run stopped with a timestep too small as the bias came on.
von iref_on 0 dc 1 pwl(0 {1 - power_on} 20u 1)
ven en 0 pwl(0 0 200u 0 200.02u {vddd})
btone tone 0 v = {tone_wake * tone_scale * (1 - bench_hold)} * sin(2 * pi * {tone_hz} * time)
vd vd tone dc 0 ac 1 sin(0 0 2k)

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
.include $ROOT/benches/lib/centre_frequency.spice

* COMPRESSION AT CF
* The test tone lies 20 dB below the compression that the run finds from a copy of the deck at rest.
set compression = 0
if inside = 1
  shell python3 $ROOT/benches/lib/settled_deck.py at_rest.cir --state held.ic power_on=0 precharge=0 clock_periods=1
  source at_rest.cir
.include $ROOT/benches/lib/compression.spice
end
let tone_wake = $compression / 10
set tone_wake = "$&tone_wake"

* SEQUENCED RUNS
* Each is one transient with the sequencer loaded, in second-order Gear (see the sequencer's library
* file). A channel wakes after a long sleep, so both start in power-down (power_on = 0) with the
* supplies and the reference up from time 0, en low and the sequencer in reset, and from the state
* of a sleep pass. Newton alone does not reach that state, because nodes between off devices see
* less than a femtoamp (see the design note on the wake bench's start from power-down).
if $compression gt 0
  shell rm -f wake.dat wake_quiet.dat wake_state.ic sleep.ic drive.dat

  * SLEEP
  * A copy of this deck powers on with en low and sleeps 20 ms as an ngspice process of its own. Its
  * end state holds every channel node through the operating point of both runs below.
  shell python3 $ROOT/benches/lib/settled_deck.py sleep.cir bench_hold=0 tone_scale=0 --control $ROOT/benches/lib/wake_sleep.spice
  shell ngspice -b sleep.cir

  * WITHOUT THE TONE
  * A copy of this deck with the tone 80 dB down runs as an ngspice process of its own, so that the
  * two channels never share a matrix. A stall there leaves its record short, and a crash leaves
  * none, and the figures then fail.
  shell python3 $ROOT/benches/lib/settled_deck.py no_tone.cir --hold sleep.ic bench_hold=0 power_on=0 tone_hz=$centre tone_wake=$tone_wake tone_scale=1e-4 clock_periods=20 --control $ROOT/benches/lib/wake_no_tone.spice
  shell ngspice -b no_tone.cir

  * WITH THE TONE, AND THE POWER-DOWN STATE
  * The run stops 150 us in, before enable, to write every node voltage for the check against the
  * rails, and then goes on.
  shell python3 $ROOT/benches/lib/settled_deck.py sequenced.cir --hold sleep.ic bench_hold=0 power_on=0 tone_hz=$centre tone_wake=$tone_wake clock_periods=20
  source sequenced.cir
  option maxord=2
  save v(en) v(ready_out) v(vddd) v(iref) i(vload_e) i(vdda) v(vd)
  stop when time > 150u
  tran 2u 6.3m 0 5u
  wrnodev wake_state.ic
  delete all
  resume
  wrdata wake.dat v(en) v(ready_out) v(vddd) i(vload_e) i(vdda) v(iref)
  wrdata drive.dat v(vd)
end
.endc
.end
