Channel small-signal response
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice


vd vd 0 dc 0 ac 1m
bkelvin kelvin 0 v = temper + 273.15
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit
set live_name = live
set live_params = ""
.include $ROOT/benches/lib/live_point.spice
wrdata op.dat i(vload_p) i(vload_n) v(kelvin)

* RESPONSE
save i(vload_p) i(vload_n)
ac dec 40 10 20k
let response = mag(i(vload_p) - i(vload_n))
wrdata ac.dat response
.endc
.end
