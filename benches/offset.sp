Quiescent differential output current
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1

* NO SIGNAL
vd vd 0 0
bkelvin kelvin 0 v = temper + 273.15

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
* from power-on through precharge, in steps of at most 1 us, because longer steps stalled with a
* NaN solution in the supply ramp for a few mismatch samples
save i(vload_p) i(vload_n) v(kelvin)
tran 2u 4m 0 1u
wrdata offset.dat i(vload_p) i(vload_n) v(kelvin)
.endc
.end
