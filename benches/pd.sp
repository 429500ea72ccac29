Power-down current after an active period with the tone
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
* en is high for 1 ms and the reference goes off as en falls. The reference comes back on 2 ms later
* with the channel still off, for the current that a running reference leaves.
von iref_on 0 dc 1 pwl(0 {1 - power_on} 20u 1 1.1m 1 1.10002m {bench_hold} 3.1m {bench_hold} 3.10002m 1)
ven en 0 pwl(0 0 100u 0 100.02u {vddd} 1.1m {vddd} 1.10002m 0)
vd vd 0 dc 0 ac 1 sin(0 {tone_wake * (1 - bench_hold)} {tone_hz})

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.if (bench_hold == 0)
.include $ROOT/benches/lib/powerdown_guess.spice
.endif

* first-order Gear, because the second-order method stalled with a NaN solution at the edges of
* the settling pass, in runs that change from one commit to the next
.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit
.include $ROOT/benches/lib/centre_frequency.spice

* COMPRESSION AT CF
* The test tone lies 20 dB below the compression that the run finds from a copy of the deck at rest.
set compression = 0
if inside = 1
  shell python3 $ROOT/benches/lib/settled_deck.py at_rest.cir --state held.ic power_on=0 precharge=0 clock_periods=1
  source at_rest.cir
.include $ROOT/benches/lib/compression.spice
end
let tone_wake = $compression * 0.1
set tone_wake = "$&tone_wake"

* SEQUENCED RUN
if $compression gt 0
  shell python3 $ROOT/benches/lib/settled_deck.py sequenced.cir bench_hold=0 tone_hz=$centre tone_wake=$tone_wake clock_periods=50
  source sequenced.cir
  option maxord=2
  * The sequenced run starts from every node at 0 V under the supply ramp (uic), because Newton
  * does not converge in power-down, where many nodes between off devices carry under a
  * femtoamp. It runs second-order Gear (see the sequencer's library file).
  save v(en) v(vdda) i(vdda) i(vddd) v(iref_on) v(iref) v(vd)
  tran 2u 4.2m 0 5u uic
  wrdata pd.dat v(en) v(vdda) i(vdda) i(vddd) v(iref_on) v(iref)
  wrdata drive.dat v(vd)
end
.endc
.end
