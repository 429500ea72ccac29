* CENTRE FREQUENCY
* Control lines, included inside the .control block of a deck that holds the channel active with
* bench_hold = 1. The live operating point (held.cir, with its guess in held.ic and the clock
* stopped after one period) is the point of an ac analysis, and the tone then sits at the peak of a
* fine sweep (0.6% steps). The deck goes on only while inside = 1, so a peak at the edge of the sweep
* leaves no record and the figures fail.
set live_name = held
set live_params = "clock_periods=1"
.include $ROOT/benches/lib/live_point.spice
save i(vload_p) i(vload_n)
ac dec 400 500 8k
let gain = mag(i(vload_p) - i(vload_n))
let centre = vecmax(real(frequency) * (gain ge vecmax(gain)))
let inside = (centre gt real(frequency[0])) * (centre lt real(frequency[length(frequency) - 1]))
let peak = vecmax(gain)
set centre = "$&centre"
set reference = "$&peak"
echo "tone at $centre Hz"
