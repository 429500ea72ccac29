Channel from the state with every node at 0 V, precharge skipped
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice

* The supplies, the reference and the input common mode ramp up in 20 us from the point that a
* failed operating point of the ac bench falls back to, every node at 0 V.
.param power_on = 1 precharge = 0
vd vd 0 0
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save i(vload_p) i(vload_n) i(vload_e)
tran 10u 30m 0 20u uic
wrdata dead_state.dat i(vload_p) i(vload_n) i(vload_e)
.endc
.end
