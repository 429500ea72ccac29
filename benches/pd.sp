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

* STIMULUS
* en is high for 1 ms and the reference goes off as en falls. The reference comes back on 2 ms later
* with the channel still off, for the current that a running reference leaves.
von iref_on 0 pwl(0 1 1.1m 1 1.10002m 0 3.1m 0 3.10002m 1)
ven en 0 pwl(0 0 100u 0 100.02u {vddd} 1.1m {vddd} 1.10002m 0)
vd vd 0 sin(0 {tone_wake} {tone_hz})

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.include $ROOT/benches/lib/powerdown_guess.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(en) v(vdda) i(vdda) i(vddd) v(iref_on) v(iref)
tran 2u 4.2m 0 5u
wrdata pd.dat v(en) v(vdda) i(vdda) i(vddd) v(iref_on) v(iref)
.endc
.end
