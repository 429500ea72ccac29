Dynamic range: output noise and compression at CF
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1

* The tone stays off until the compression pass, so that each live point is at rest.
vd vd 0 dc 0 ac 1 sin(0 0 2k)
bkelvin kelvin 0 v = temper + 273.15
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* first-order Gear, because the second-order method stalled with a NaN solution at the edges of
* the settling pass, in runs that change from one commit to the next
.option method=gear maxord=1 reltol=1e-4 sparse
.control
set num_threads=1
set wr_singlescale
option noinit

* LIVE OPERATING POINTS
* one for each load set, in copies of the deck named after them
set live_name = stage_loads
set live_params = ""
.include $ROOT/benches/lib/live_point.spice
wrdata stage_op.dat i(vload_p) i(vload_n) v(kelvin)
set live_name = noise_loads
set live_params = "noise_loads=1"
.include $ROOT/benches/lib/live_point.spice
wrdata noise_op.dat i(vload_p) i(vload_n) v(kelvin)

* GAIN AND NOISE
source noise_loads.cir
ac dec 40 10 20k
let gain = mag(v(iout_p) - v(iout_n))
wrdata gain.dat gain
noise v(iout_p, iout_n) vd dec 40 50 20k
setplot previous
wrdata noise.dat onoise_spectrum

* COMPRESSION
* tones at the CF of a fine sweep (0.6% steps) into the next-stage loads, peak differential
* amplitudes in V
source stage_loads.cir
ac dec 400 500 8k
let gain = mag(i(vload_p) - i(vload_n))
let centre = vecmax(real(frequency) * (gain ge vecmax(gain)))
let peak = vecmax(gain)
set centre = "$&centre"
set reference = "$&peak"
echo "centre frequency of the tones: $centre Hz"
* a peak at the edge of the sweep leaves no tone records, so the figures fail
let inside = (centre gt real(frequency[0])) * (centre lt real(frequency[length(frequency) - 1]))
if inside = 1
.include $ROOT/benches/lib/compression.spice
end
.endc
.end
