Active power with the sequencer and the test tone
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
* the tone stays off while the bench holds the channel, so that the settling pass ends at rest
von iref_on 0 dc 1 pwl(0 {1 - power_on} 20u 1)
ven en 0 pwl(0 0 100u 0 100.02u {vddd})
vd vd 0 dc 0 ac 1 sin(0 {tone_wake*(1 - bench_hold)} {tone_hz})

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* first-order Gear, because the second-order method stalled with a NaN solution at the edges of
* the settling pass, in runs that change from one commit to the next
.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit

* CENTRE FREQUENCY
* The bench holds the channel active through a power-on settling transient, whose end state is
* Newton's guess for an ac analysis; the tone then sits at the peak of a fine sweep (0.6% steps).
* A peak at the edge of the sweep leaves no record, so the figures fail.
* Steps of at most 1 us, because longer steps stalled with a NaN solution in the supply ramp or at
* the enable edge (ss_cold at 1.32 V, and 6 of 30 mismatch samples at tt).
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

* SEQUENCED RUN
if inside = 1
  shell python3 $ROOT/benches/lib/settled_deck.py sequenced.cir bench_hold=0 tone_hz=$centre
  source sequenced.cir
  * The sequenced run starts from every node at 0 V under the supply ramp (uic), because the
  * operating point in power-down fell back to a transient one, which crashed ngspice with the
  * sequencer loaded.
  save v(ready_out) v(vdda) i(vdda)
  tran 2u 2.5m 0 5u uic
  wrdata power.dat v(ready_out) v(vdda) i(vdda)
end
.endc
.end
