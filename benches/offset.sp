Quiescent differential output current
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice

* NO SIGNAL
vd vd 0 0
bkelvin kelvin 0 v = temper + 273.15

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
* The bias is on from the operating point and the precharge pulse sets every capacitor, because
* most mismatch samples stalled on the input node when the bias came on during the transient.
save i(vload_p) i(vload_n) v(kelvin)
tran 2u 4m 0 2u
wrdata offset.dat i(vload_p) i(vload_n) v(kelvin)
.endc
.end
