Overload: a CF tone 20 dB above compression for 5 ms, then silence
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1

* TONE
* 300 mV peak differential, 10 to 14 times the compression point that the dr bench finds (21 to 31 mV),
* in whole periods from tone_on, so that it stops at a zero crossing
.param tone_amp = 300m tone_hz = 2k tone_on = 0.2m tone_periods = 10
bvd tone 0 v = {tone_amp} * (time >= {tone_on} && time < {tone_on + tone_periods / tone_hz} ? sin(2*pi*{tone_hz}*(time - {tone_on})) : 0)
vd vd tone dc 0 ac 1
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
* a power-on transient through precharge, in steps of at most 1 us (see ac.sp). It lasts 8 ms,
* because from the state at 4 ms Newton failed at ss_cold in this deck.
save v(vdda)
tran 5u 8m 0 1u
wrnodev settled.ic
shell python3 $ROOT/benches/lib/settled_deck.py at_rest.cir --state settled.ic power_on=0 precharge=0

* CENTRE FREQUENCY
source at_rest.cir
save i(vload_p) i(vload_n)
ac dec 200 1k 4k
let gain = mag(i(vload_p) - i(vload_n))
let centre = vecmax(real(frequency) * (gain ge vecmax(gain)))
let inside = (centre gt real(frequency[0])) * (centre lt real(frequency[length(frequency) - 1]))
let periods = floor(5e-3 * centre + 0.5)
set centre = "$&centre"
set periods = "$&periods"
set inside = "$&inside"
echo "tone at $centre Hz for $periods periods"

* OVERLOAD PASS
* Steps of at most 0.5 us, so that a swing of the splitters near 100 kHz is resolved.
if $inside = 1
  shell python3 $ROOT/benches/lib/settled_deck.py overload.cir --state settled.ic power_on=0 precharge=0 tone_hz=$centre tone_periods=$periods
  source overload.cir
  save v(vd) i(vload_e) v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf1_vq) v(xdut.xcore.xlpf2_vq) v(xdut.xenv.e_p) v(xdut.xenv.e_n)
  tran 0.5u 10.5m 0 0.5u
  wrdata overload.dat v(vd) i(vload_e) v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf1_vq) v(xdut.xcore.xlpf2_vq) v(xdut.xenv.e_p) v(xdut.xenv.e_n)

  * QUIET PASS
  * The same run without the tone gives the resting ienv at every time, because the envelope is
  * still rising from its operating point when the tone starts.
  alterparam tone_amp = 0
  reset
  save i(vload_e)
  tran 5u 10.5m 0 5u
  wrdata overload_quiet.dat i(vload_e)
end
.endc
.end
