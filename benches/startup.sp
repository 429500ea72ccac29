Start-up of the class AB loops from capacitors at the rails, precharge skipped
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1

vd vd 0 0
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* CAPACITOR START LEVELS
* the p side of both LPFs starts at start_p and the n side and the smoother at start_n (0 vss, 1 vdda)
.param start_p = 0 start_n = 0
.ic v(xdut.xcore.g1_p) = {start_p*vdd} v(xdut.g2_p) = {start_p*vdd}
.ic v(xdut.xcore.g1_n) = {start_n*vdd} v(xdut.g2_n) = {start_n*vdd} v(xdut.xenv.c) = {start_n*vdd}

* First-order Gear (backward Euler), because the second-order method stalled with a NaN solution
* at 0.885 ms at tt in the split case, when the two outputs cross and the envelope rectifier hands
* over from one half to the other. The voltage tolerance is 10 uV instead of 1 uV, because at ff_hot
* on the extracted core the split case stopped at 3.5 ms with a timestep too small on inp while
* LPF2's splitter rings at about 100 kHz.
.option method=gear maxord=1 reltol=1e-4 vntol=1e-5
.control
set num_threads=1
set wr_singlescale
option noinit

* SETTLING PASS
* The start-up cases begin from an operating point with the capacitors held at the rails, and
* Newton reaches it only from a good guess for the rest of the channel, so the guess is the state
* at the end of a power-on transient through precharge, in steps of at most 1 us (see ac.sp).
shell rm -f startup_vss.dat startup_vdda.dat startup_split.dat
save v(vdda)
tran 5u 4m 0 1u
wrnodev settled.ic

* START-UP CASES
* Each case runs as an ngspice process of its own, and the three run side by side, because on the
* extracted core at ff_hot the split case rings through LPF2's splitter for about 2 ms at 25 ns
* steps and takes 11 minutes alone. A case that stops leaves its record short, and the figure then
* fails.
shell python3 $ROOT/benches/lib/settled_deck.py case_vss.cir --state settled.ic power_on=0 precharge=0 start_p=0 start_n=0 --control $ROOT/benches/lib/startup_vss.spice
shell python3 $ROOT/benches/lib/settled_deck.py case_vdda.cir --state settled.ic power_on=0 precharge=0 start_p=1 start_n=1 --control $ROOT/benches/lib/startup_vdda.spice
shell python3 $ROOT/benches/lib/settled_deck.py case_split.cir --state settled.ic power_on=0 precharge=0 start_p=0 start_n=1 --control $ROOT/benches/lib/startup_split.spice
shell sh $ROOT/benches/lib/side_by_side.sh case_vss.cir case_vdda.cir case_split.cir
.endc
.end
