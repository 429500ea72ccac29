Quiescent differential output current
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice

* CONTROLS, NO SIGNAL
von iref_on 0 1
vbias bias_en 0 {vddd}
vpre pre_en 0 pwl(0 {vddd} 122u {vddd} 122.02u 0)
vd vd 0 0
bkelvin kelvin 0 v = temper + 273.15

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* Newton starts from the settled active state, because it stalls from a cold guess
.include $ROOT/benches/lib/nodeset.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save i(vload_p) i(vload_n) v(kelvin)
tran 2u 4m 0 2u
wrdata offset.dat i(vload_p) i(vload_n) v(kelvin)
.endc
.end
