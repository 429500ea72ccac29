Selectivity: the same tone at 4 CF and at CF, each after its own silence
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

* SEGMENTS
* marker codes: 0 silence, 1 tone at 4 CF, 2 silence, 3 tone at CF
* The tone at 4 CF comes first because the envelope barely moves under it, so the short silence
* after it is already back at the pedestal when the tone at CF starts.
.param t_off = 4.5m t_quiet = 7m t_centre = 8.5m
vmarker marker 0 pwl(0 0 {t_off} 0 {t_off + 10n} 1 {t_quiet} 1 {t_quiet + 10n} 2 {t_centre} 2 {t_centre + 10n} 3)
bvd tone 0 v = {tone_select * (1 - bench_hold)} * (time >= {t_off} && time < {t_quiet} ? sin(8*pi*{tone_hz}*(time - {t_off})) : (time >= {t_centre} ? sin(2*pi*{tone_hz}*(time - {t_centre})) : 0))
vd vd tone dc 0 ac 1

von iref_on 0 dc 1 pwl(0 {1 - power_on} 20u 1)
ven en 0 pwl(0 0 100u 0 100.02u {vddd})

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* first-order Gear, because the second-order method stalled with a NaN solution at the edges of
* the settling pass, in runs that change from one commit to the next
.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit

.include $ROOT/benches/lib/centre_frequency.spice

* SEQUENCED RUN
if inside = 1
  shell python3 $ROOT/benches/lib/settled_deck.py sequenced.cir bench_hold=0 tone_hz=$centre clock_periods=20
  source sequenced.cir
  option maxord=2
  * The sequenced run starts from every node at 0 V under the supply ramp (uic), because Newton
  * does not converge in power-down, where many nodes between off devices carry under a
  * femtoamp. It runs second-order Gear (see the sequencer's library file).
  save v(marker) i(vload_e)
  tran 2u 11m 0 2.5u uic
  wrdata tone.dat v(marker) i(vload_e)
end
.endc
.end
