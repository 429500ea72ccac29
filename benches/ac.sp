Channel small-signal response
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1

vd vd 0 dc 0 ac 1m
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* first-order Gear, because the second-order method stalled with a NaN solution at the edges of
* the settling pass, in runs that change from one commit to the next
.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit

* SETTLING PASS
* Newton finds the active state only from a good guess, so the guess is the state at the end of
* a power-on transient through precharge in the same run. It lasts 8 ms, because at ss, 0 C,
* 1.32 V the extracted core was still on its way up after 4 ms and Newton fell into the dead state.
* Steps of at most 1 us, because longer steps stalled with a NaN solution in the supply ramp or at
* the enable edge (ss_cold at 1.32 V, and 6 of 30 mismatch samples at tt).
save v(vdda)
tran 5u 8m 0 1u
wrnodev settled.ic
shell python3 $ROOT/benches/lib/settled_deck.py small_signal.cir --state settled.ic

* SMALL-SIGNAL PASS
source small_signal.cir
save i(vload_p) i(vload_n)
ac dec 40 10 20k
let response = mag(i(vload_p) - i(vload_n))
wrdata ac.dat response
.endc
.end
