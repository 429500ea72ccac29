Common-mode loops: a small step of each loop's common-mode current, at rest and under a CF tone
.include $ROOT/spice/coch_channel.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/inputs.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/loads.spice
.include $ROOT/benches/lib/active.spice
.param power_on = 1

* TONE
* tone_phase in degrees lets a pass held at the end of another carry the tone on without a jump
.param tone_amp = 0 tone_hz = 2k tone_phase = 0
vd vd 0 dc 0 ac 1 sin(0 {tone_amp} {tone_hz} 0 0 {tone_phase})
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* COMMON-MODE STEPS
* Each step sinks 5% of its loop's quiescent current at 27 C from both nodes of a splitter at once,
* or from the top of the bias bank's shifter. The loops step one after the other, each once the one
* before has settled, and each step stays on, so one pass carries all five.
.param steps = 0
igm_p xdut.gin_p 0 pwl(0 0 5u 0 5.02u {0.1n * steps})
igm_n xdut.gin_n 0 pwl(0 0 5u 0 5.02u {0.1n * steps})
ilpf1_p xdut.xcore.s1_p 0 pwl(0 0 50u 0 50.02u {25p * steps})
ilpf1_n xdut.xcore.s1_n 0 pwl(0 0 50u 0 50.02u {25p * steps})
ilpf2_p xdut.xcore.s2_p 0 pwl(0 0 85u 0 85.02u {0.2n * steps})
ilpf2_n xdut.xcore.s2_n 0 pwl(0 0 85u 0 85.02u {0.2n * steps})
ienv_p xdut.xenv.e_p 0 pwl(0 0 120u 0 120.02u {6.25p * steps})
ienv_n xdut.xenv.e_n 0 pwl(0 0 120u 0 120.02u {6.25p * steps})
ibias xdut.xbias.top 0 pwl(0 0 185u 0 185.02u {50p * steps})

* first-order Gear in the live point's SETTLE pass and the tone pass, because the second-order method stalled there
* with a NaN solution; the step passes run second-order so as not to damp the ringing they measure
.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit

* LIVE OPERATING POINT
set live_name = at_rest
set live_params = ""
.include $ROOT/benches/lib/live_point.spice

* CENTRE FREQUENCY
save i(vload_p) i(vload_n)
ac dec 200 1k 4k
let gain = mag(i(vload_p) - i(vload_n))
let centre = vecmax(real(frequency) * (gain ge vecmax(gain)))
let inside = (centre gt real(frequency[0])) * (centre lt real(frequency[length(frequency) - 1]))
set centre = "$&centre"
set inside = "$&inside"
echo "tone at $centre Hz"

* TONE PASS
* A CF tone of 30 mV peak differential, near the 1 dB compression point that the dr bench finds
* (21 to 31 mV), runs for 2 ms from the resting point, so that the resonator and the splitters
* settle under it, and the passes under the tone are held at its end state. A peak at the edge of
* the sweep leaves no records under the tone, and the figures then fail.
if $inside = 1
  shell python3 $ROOT/benches/lib/settled_deck.py toned.cir --state at_rest.ic power_on=0 precharge=0 tone_amp=30m tone_hz=$centre
  source toned.cir
  save v(vdda)
  tran 2.5u 2m 0 2.5u
  wrnodev toned.ic
  let cycles = $centre * 2e-3
  let phase = 360 * (cycles - floor(cycles))
  set phase = "$&phase"
  shell python3 $ROOT/benches/lib/settled_deck.py under_tone.cir --hold toned.ic power_on=0 precharge=0 tone_amp=30m tone_hz=$centre tone_phase=$phase
end

* STEP PASSES
* Each state is run twice from the same point, without and with the steps, and the post script
* subtracts the first record from the second. Steps of at most 0.2 us, second-order Gear.
option maxord=2

* AT REST
source at_rest.cir
save v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.xlpf1_xplus_sg) v(xdut.xcore.xlpf1_xminus_sg) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf2_xplus_sg) v(xdut.xcore.xlpf2_xminus_sg) v(xdut.xenv.e_p) v(xdut.xenv.e_n) v(xdut.xbias.top) v(xdut.vbn)
tran 0.2u 215u 0 0.2u
wrdata loops_rest_none.dat v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.xlpf1_xplus_sg) v(xdut.xcore.xlpf1_xminus_sg) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf2_xplus_sg) v(xdut.xcore.xlpf2_xminus_sg) v(xdut.xenv.e_p) v(xdut.xenv.e_n) v(xdut.xbias.top) v(xdut.vbn)
alterparam steps = 1
reset
save v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.xlpf1_xplus_sg) v(xdut.xcore.xlpf1_xminus_sg) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf2_xplus_sg) v(xdut.xcore.xlpf2_xminus_sg) v(xdut.xenv.e_p) v(xdut.xenv.e_n) v(xdut.xbias.top) v(xdut.vbn)
tran 0.2u 215u 0 0.2u
wrdata loops_rest_steps.dat v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.xlpf1_xplus_sg) v(xdut.xcore.xlpf1_xminus_sg) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf2_xplus_sg) v(xdut.xcore.xlpf2_xminus_sg) v(xdut.xenv.e_p) v(xdut.xenv.e_n) v(xdut.xbias.top) v(xdut.vbn)
alterparam steps = 0

* UNDER THE TONE
if $inside = 1
  source under_tone.cir
  save v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.xlpf1_xplus_sg) v(xdut.xcore.xlpf1_xminus_sg) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf2_xplus_sg) v(xdut.xcore.xlpf2_xminus_sg) v(xdut.xenv.e_p) v(xdut.xenv.e_n) v(xdut.xbias.top) v(xdut.vbn)
  tran 0.2u 215u 0 0.2u
  wrdata loops_tone_none.dat v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.xlpf1_xplus_sg) v(xdut.xcore.xlpf1_xminus_sg) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf2_xplus_sg) v(xdut.xcore.xlpf2_xminus_sg) v(xdut.xenv.e_p) v(xdut.xenv.e_n) v(xdut.xbias.top) v(xdut.vbn)
  alterparam steps = 1
  reset
  save v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.xlpf1_xplus_sg) v(xdut.xcore.xlpf1_xminus_sg) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf2_xplus_sg) v(xdut.xcore.xlpf2_xminus_sg) v(xdut.xenv.e_p) v(xdut.xenv.e_n) v(xdut.xbias.top) v(xdut.vbn)
  tran 0.2u 215u 0 0.2u
  wrdata loops_tone_steps.dat v(xdut.gin_p) v(xdut.gin_n) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.xlpf1_xplus_sg) v(xdut.xcore.xlpf1_xminus_sg) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xlpf2_xplus_sg) v(xdut.xcore.xlpf2_xminus_sg) v(xdut.xenv.e_p) v(xdut.xenv.e_n) v(xdut.xbias.top) v(xdut.vbn)
  alterparam steps = 0
end
.endc
.end
