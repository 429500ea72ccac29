Resonator core, small-signal response and supply current
.include corner.spice
.include cells.spice
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e15 itl1=5000

* SUPPLIES AND CONTROLS
* The core has its own supply so that its current is read alone.
* The DC offsets in series are altered to enter power-down.
* A transient starts from every source at 0 V, ramps them in 20 us and precharges the capacitors
* for four clock periods from 40 us, as in the channel; the operating point sees the dc values.
vdda vdda 0 dc {vdd} pwl(0 0 20u {vdd})
vcore vddc 0 dc {vdd} pwl(0 0 20u {vdd})
vact actx 0 dc {vdd} pwl(0 0 20u {vdd})
vactoff act actx 0
vactb act_bx 0 0
vactboff act_b act_bx 0
vpre pre 0 dc 0 pwl(0 0 40u 0 40.02u {vdd} 162u {vdd} 162.02u 0)
vpreb pre_b 0 dc {vdd} pwl(0 0 20u {vdd} 40u {vdd} 40.02u 0 162u 0 162.02u {vdd})
vrefon iref_on 0 dc 1 pwl(0 0 20u 1)
bunit ut 0 v = 8.617333e-5*(temper+273.15)

* BIAS
* The PTAT reference sinks iref through a kit nMOS cascode, so iref cannot be pulled below vss
* while Newton iterates. An ideal sink on iref kept the operating point from converging at ss, 0 C
* and 1.32 V.
breference refx 0 i = {10n/300.15} * (temper + 273.15) * v(iref_on)
xmrefc iref refg refx 0 sg13_lv_nmos w=2u l=1u
vrefg refg 0 dc 0.6 pwl(0 0 20u 0.6)

* INPUT LINES
* 4 pU splitter diodes at Iqs = 4 Iu with a differential AC current of 1 nA
bgp gin_p 0 i = 2n*(temper+273.15)/300.15*v(iref_on)
bgn gin_n 0 i = 2n*(temper+273.15)/300.15*v(iref_on)
iacp gin_p 0 dc 0 ac 0.5n
iacn gin_n 0 dc 0 ac 0.5n 180
xmgp gin_p gin_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xmgn gin_n gin_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xmgpoff gin_p act vdda vdda sg13_lv_pmos w=1u l=0.13u
xmgnoff gin_n act vdda vdda sg13_lv_pmos w=1u l=0.13u
cgp gin_p vdda 0.2p
cgn gin_n vdda 0.2p

* DEVICE UNDER TEST
* The mirror bank sits inside xdut with the core, so that the settled state guesses its lines too.
.subckt biased_core vdda vddc iref act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n
xbias vdda 0 iref act act_b vbp vbn coch_bias
xcore vddc 0 vbp act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n coch_core
.ends
xdut vdda vddc iref act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n biased_core

* NEXT STAGE
* The output is read as the difference of the load currents. Current-controlled sources with a
* gain of 1e9 kept Newton from converging.
vlp iout_p 0 0.5
vln iout_n 0 0.5

.control
set num_threads=1

save v(vdda) v(g2_p) i(vcore) v(act) v(ut) i(vlp) i(vln) v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n)

* QUIESCENT STATE
* Newton, gmin or source stepping only: a transient fallback of 2 ps cannot converge, so a failed
* point stops the run. The figures are printed only if the outputs sit within a factor of 4 of the
* design Iq (0.4 iref), because the state with no current has picoamps there.
optran 1 1 1 1p 2p 0
op
let supply = v(vdda)
set supply = $&supply
let design_iq = 0.4*10n*(v(ut)/8.617333e-5)/300.15
let iq_ratio = sqrt(abs(i(vlp)*i(vln)))/design_iq
set live = 0
if iq_ratio > 0.25
  if iq_ratio < 4
    set live = 1
  end
end
if $live = 1
  let i_active_na = -i(vcore)*1e9
  echo "i_active_na = $&i_active_na"
  let iq_out_na = 1e9*sqrt(abs(i(vlp)*i(vln)))
  echo "iq_out_na = $&iq_out_na"
  let vs = v(xdut.xcore.s1_p)
  if v(xdut.xcore.s1_n) > vs
    let vs = v(xdut.xcore.s1_n)
  end
  if v(xdut.xcore.s2_p) > vs
    let vs = v(xdut.xcore.s2_p)
  end
  if v(xdut.xcore.s2_n) > vs
    let vs = v(xdut.xcore.s2_n)
  end
  let splitter_headroom_ut = (v(vdda) - vs)/v(ut)
  echo "splitter_headroom_ut = $&splitter_headroom_ut"
else
  echo "operating point with outputs at $&iq_ratio of the design Iq"
end

* RESPONSE
* Each analysis starts from a reset circuit, because a second DC solution in the same run did not
* converge where the first had.
reset
ac dec 400 100 20k
let gain = mag(i(vlp) - i(vln))/1n
let freq = real(frequency)
let gain_low = gain[0]
let peak = gain[0]
let cf_hz = -1
let index = 1
while index < length(gain) - 1
  if gain[index] > peak
    let peak = gain[index]
    let cf_hz = freq[index]
  end
  let index = index + 1
end
if cf_hz > 0 and $live > 0
  let peak_gain_db = 20*log10(peak/gain_low)
  echo "cf_hz = $&cf_hz"
  echo "peak_gain_db = $&peak_gain_db"
  echo "dc_gain = $&gain_low"
end

* POWER-DOWN
* The power-down point keeps ngspice's default transient fallback, because nodes between off
* devices carry under a femtoamp there.
reset
optran 1 1 1 100n 10u 0
alter vactoff dc=-$supply
alter vactboff dc=$supply
alter vrefon dc=0
op
let i_pd_na = -i(vcore)*1e9
if v(act) < 0.1 and i_pd_na > 0
  echo "i_pd_na = $&i_pd_na"
end
.endc
.end
