Quiescent differential output current
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice

vd vd 0 0
bkelvin kelvin 0 v = temper + 273.15
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
* Newton, gmin or source stepping only: a transient fallback of 2 ps cannot converge, so a failed
* point stops the run instead of becoming a transient one.
optran 1 1 1 1p 2p 0
op
wrdata offset.dat i(vload_p) i(vload_n) v(kelvin)
.endc
.end
