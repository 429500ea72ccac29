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
.param power_on = 1 bench_hold = 1

* STIMULUS
* The reference rises with the supplies, and node tone_on scales the tone.
von iref_on 0 dc 1 pwl(0 {1 - power_on} 20u 1)
ven en 0 pwl(0 0 200u 0 200.02u {vddd})
vtone tone_on 0 1
btone tone 0 v = {tone_wake * (1 - bench_hold)} * sin(2 * pi * {tone_hz} * time) * v(tone_on)
vac vd tone dc 0 ac 1

xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

* QUIET CHANNEL
* In the sequenced run a second channel on the same controls, on its own supply and reference branch
* and with the tone 80 dB down, gives the no-tone level in the same transient, because a second
* transient in one run aborted ngspice with a heap error in some runs with the sequencer loaded.
* With the input exactly at rest the two rectifier cells tie and the run stopped with a timestep
* too small as the bias came on, so the tone is kept, 80 dB down.
.if (bench_hold == 0)
vdda_quiet vdda_quiet 0 dc {vdd} pwl(0 {vdd*(1 - power_on)} 20u {vdd})
xreference_quiet iref_quiet reference_gate reference_quiet 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 mm_ok=0
xreference_quiet1 reference_quiet reference_diode reference_quiet1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_quiet2 reference_quiet1 reference_diode reference_quiet2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_quiet3 reference_quiet2 reference_diode reference_quiet3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_quiet4 reference_quiet3 reference_diode 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
btone_quiet tone_quiet 0 v = 1e-4 * v(tone)
einp_quiet inp_quiet_source cm tone_quiet 0 0.5
einn_quiet inn_quiet_source cm tone_quiet 0 -0.5
rinp_quiet inp_quiet_source inp_quiet 10k
rinn_quiet inn_quiet_source inn_quiet 10k
cinp_quiet inp_quiet 0 0.2p
cinn_quiet inn_quiet 0 0.2p
xquiet vdda_quiet 0 iref_quiet inp_quiet inn_quiet bias_en pre_en iout_p_quiet iout_n_quiet ienv_quiet coch_channel
vload_p_quiet iout_p_quiet load_p_quiet 0
vload_n_quiet iout_n_quiet load_n_quiet 0
vload_e_quiet ienv_quiet load_e_quiet 0
xload_p_quiet load_p_quiet load_p_quiet 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_n_quiet load_n_quiet load_n_quiet 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_e_quiet load_e_quiet load_e_quiet 0 0 sg13_lv_nmos w=0.5u l=0.13u
.endif

.if (bench_hold == 0)
.include $ROOT/benches/lib/powerdown_guess.spice
.endif

.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale

* CENTRE FREQUENCY
* The bench holds the channel active through a power-on settling transient, whose end state is
* Newton's guess for an ac analysis; the tone then sits at the peak of a fine sweep (0.6% steps).
* A peak at the edge of the sweep leaves no record, so the figures fail.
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

* SEQUENCED RUNS
if inside = 1
  shell python3 $ROOT/benches/lib/settled_deck.py sequenced.cir bench_hold=0 tone_hz=$centre
  source sequenced.cir
  * The sequenced run starts from every node at 0 V under the supply ramp (uic), because the
  * operating point in power-down fell back to a transient one, which crashed ngspice with the
  * sequencer loaded.

  * WITH AND WITHOUT THE TONE, AND THE POWER-DOWN STATE
  * The run stops 150 us in, in power-down with the supplies up and before enable, to write every
  * node voltage for the check against the rails, and then goes on.
  save v(en) v(ready_out) v(vddd) v(iref) i(vload_e) i(vdda) i(vload_e_quiet)
  stop when time > 150u
  tran 2u 6.8m 0 5u uic
  wrnodev wake_state.ic
  delete all
  resume
  wrdata wake.dat v(en) v(ready_out) v(vddd) i(vload_e) i(vdda) v(iref)
  wrdata wake_quiet.dat i(vload_e_quiet)
end
.endc
.end
