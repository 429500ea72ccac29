Resonator ringing after a small input step
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1

* STEP
* a 2 mV differential step once the channel has settled from power-on and precharge
vd vd 0 pwl(0 0 3m 0 3.00002m 2m)
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(vd) i(vload_p) i(vload_n)
tran 2u 7m 0 5u
let output = i(vload_p) - i(vload_n)
wrdata step.dat v(vd) output
.endc
.end
