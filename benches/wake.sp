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
.param power_on = 1 bench_hold = 1

* STIMULUS
* The reference is on from the start, and node tone_on scales the tone for each of the two runs.
von iref_on 0 dc 1 pwl(0 {1 - power_on} 20u 1)
ven en 0 pwl(0 0 200u 0 200.02u {vddd})
vtone tone_on 0 1
btone tone 0 v = {tone_wake * (1 - bench_hold)} * sin(2 * pi * {tone_hz} * time) * v(tone_on)
vac vd tone dc 0 ac 1

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.if (bench_hold == 0)
.include $ROOT/benches/lib/powerdown_guess.spice
.endif

.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale

* CENTRE FREQUENCY
* The bench holds the channel active through a power-on settling transient, whose end state is
* Newton's guess for an ac analysis; the tone then sits at the peak of a fine sweep (0.6% steps).
* A peak at the edge of the sweep leaves no record, so the figures fail.
save v(vdda)
tran 5u 4m 0 1u
wrnodev held.ic
shell python3 $ROOT/benches/lib/settled_deck.py held.cir --state held.ic
source held.cir
save i(vload_p) i(vload_n)
ac dec 400 500 8k
let gain = mag(i(vload_p) - i(vload_n))
let centre = vecmax(real(frequency) * (gain ge vecmax(gain)))
let inside = (centre gt real(frequency[0])) * (centre lt real(frequency[length(frequency) - 1]))
set centre = "$&centre"
echo "tone at $centre Hz"

* SEQUENCED RUNS
if inside = 1
  shell python3 $ROOT/benches/lib/settled_deck.py sequenced.cir bench_hold=0 tone_hz=$centre
  source sequenced.cir
  * The sequenced run starts from every node at 0 V under the supply ramp (uic), because the
  * operating point in power-down fell back to a transient one, which crashed ngspice with the
  * sequencer loaded.

  * WITH THE TONE
  save v(en) v(ready_out) v(vddd) v(iref) i(vload_e) i(vdda)
  tran 2u 6.8m 0 5u uic
  wrdata wake.dat v(en) v(ready_out) v(vddd) i(vload_e) i(vdda) v(iref)

  * WITHOUT THE TONE
  * The tone stays 80 dB down, which moves the envelope by under 0.1 pA. With the input exactly at rest the
  * two rectifier cells tie and the run stopped with a timestep too small as the bias came on.
  alter vtone dc = 1e-4
  tran 2u 6.8m 0 5u uic
  wrdata wake_quiet.dat i(vload_e)

  * POWER-DOWN STATE
  * every node and branch 150 us into the run, in power-down with the supplies up and before enable,
  * checked against the rails
  save all
  tran 2u 150u 0 2u uic
  wrdata wake_op.dat all
end
.endc
.end
