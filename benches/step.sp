Resonator ringing after a small input step
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1

* STEP
* a 2 mV differential step at step_at, which lies beyond the live point's SETTLE pass
.param step_at = 5m
vd vd 0 pwl(0 0 {step_at} 0 {step_at + 20n} 2m)
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit

* LIVE OPERATING POINT
* first-order Gear in the live point's SETTLE pass only, because the second-order method stalled
* with a NaN solution in settling passes, and it would damp the ringing that the step measures
option maxord=1
set live_name = live
set live_params = ""
.include $ROOT/benches/lib/live_point.spice
shell python3 $ROOT/benches/lib/settled_deck.py at_rest.cir --state live.ic power_on=0 precharge=0 step_at=0.5m

* STEP RESPONSE
source at_rest.cir
option maxord=2
save v(vd) i(vload_p) i(vload_n)
tran 2u 3.5m 0 5u
let output = i(vload_p) - i(vload_n)
wrdata step.dat v(vd) output
.endc
.end
