Quiescent differential output current
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice

* CONTROLS
* Bias and precharge are on in the operating point, and precharge is released after four clock
* periods, because mismatch samples stalled on the input node at a rising edge of either.
von iref_on 0 1
vbias bias_en 0 {vddd}
vpre pre_en 0 pwl(0 {vddd} 122u {vddd} 122.02u 0)

* NO SIGNAL
vd vd 0 0
bkelvin kelvin 0 v = temper + 273.15

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* first-order Gear, because the second-order method stalled on the input node during precharge in
* several mismatch samples; only the final quiescent state is measured, over the last millisecond.
* In 4 ms runs of the 30 samples at ss_cold every output stayed within 0.3% of its final value
* from 2.32 ms on.
.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save i(vload_p) i(vload_n) v(kelvin)
tran 2u 3m 0 2u
wrdata offset.dat i(vload_p) i(vload_n) v(kelvin)
.endc
.end
