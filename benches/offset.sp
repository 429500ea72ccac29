Quiescent differential output current
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1 precharge = 0

vd vd 0 0
bkelvin kelvin 0 v = temper + 273.15
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* The quiescent state is the end of 4 ms of the channel from every node at 0 V with precharge
* skipped, which the dead-state run finds within 1% of its final value after 2.7 ms at ss_cold.
* Operating points from a guess landed in 5 of 30 mismatch samples at ss_cold in states with 140
* to 310 times the design Iq at the outputs, so the figure comes from the transient, whose end
* state is one that the circuit rests in.
.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save i(vload_p) i(vload_n) v(kelvin)
tran 10u 4m 0 5u
wrdata offset.dat i(vload_p) i(vload_n) v(kelvin)
.endc
.end
