Wake from power-down, with the test tone applied before enable and without it
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/clock.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/tone_level.spice

* STIMULUS
* The reference is on from the start, and node tone_on scales the tone for each of the two runs.
von iref_on 0 1
ven en 0 pwl(0 0 200u 0 200.02u {vddd})
vtone tone_on 0 1
btone vd 0 v = {tone_wake} * sin(2 * pi * {tone_hz} * time) * v(tone_on)

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.include $ROOT/benches/lib/powerdown_guess.spice

* The off splitter of the envelope floats in power-down. With an absolute tolerance of 10 fA the starting
* point left such nodes 0.4 V outside the rails, so this bench resolves 1 fA.
.option method=gear reltol=1e-4 abstol=1e-15
.control
set num_threads=1
set wr_singlescale

* POWER-DOWN STATE
* every node and branch of the starting point, checked against the rails afterwards
op
wrdata wake_op.dat all

* WITH THE TONE
save v(en) v(ready_out) v(vddd) v(iref) i(vload_e) i(vdda)
tran 2u 6.8m 0 5u
wrdata wake.dat v(en) v(ready_out) v(vddd) i(vload_e) i(vdda) v(iref)

* WITHOUT THE TONE
* The tone stays 80 dB down, which moves the envelope by under 0.1 pA. With the input exactly at rest the
* two rectifier cells tie and the run stopped with a timestep too small as the bias came on.
alter vtone dc = 1e-4
tran 2u 6.8m 0 5u
wrdata wake_quiet.dat i(vload_e)
.endc
.end
