* CENTRE FREQUENCY
* Control lines, included inside the .control block of a deck that holds the channel active with
* bench_hold = 1. A power-on settling transient gives the end state that is Newton's guess for an
* ac analysis, and the tone then sits at the peak of a fine sweep (0.6% steps). The deck goes on
* only while inside = 1, so a peak at the edge of the sweep leaves no record and the figures fail.
* Steps of at most 1 us, because longer steps stalled with a NaN solution in the supply ramp or at
* the enable edge (ss_cold at 1.32 V, and 6 of 30 mismatch samples at tt).
save v(vdda)
tran 5u 4m 0 1u
wrnodev held.ic
shell python3 $ROOT/benches/lib/settled_deck.py held.cir --state held.ic
source held.cir
save i(vload_p) i(vload_n)
ac dec 400 500 8k
let gain = mag(i(vload_p) - i(vload_n))
let centre = vecmax(real(frequency) * (gain ge vecmax(gain)))
let inside = (centre gt real(frequency[0])) * (centre lt real(frequency[length(frequency) - 1]))
set centre = "$&centre"
echo "tone at $centre Hz"
