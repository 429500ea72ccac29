coch_env bench: pedestal, tone response, common-mode rejection, ripple, line currents, supply and power-down current
.include corner.spice
.include cells.spice
* Tolerances are tightened for nanoamp branches. With the defaults the run stops with a timestep too
* small where the rectifier hands over from one half to the other, and without trtol=1 it stopped
* when the bias came on at ff_hot. Second-order Gear failed Newton at the power-down edge at ss, 0 C
* and 1.32 V, while the clamp kicks s above vdda, so the run takes first-order Gear.
.option method=gear maxord=1 reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e15 trtol=1

.param iref=10n iq=4n ftone=2k
.param twake=0.5m tpre=0.62m ton=1.5m tcm=5.5m tstep=9.5m toff=13.5m

* SUPPLIES
* The bench devices sit on their own rail so that vdda carries the cell current alone.
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* WINDOWS
* The tone ends before power-down. Cutting the bias with 20 nA on the lines stopped the run with a
* timestep too small at ss_cold, and so did 1 us edges of the windows and controls, so those edges take
* 20 us into operation and 50 us into power-down.
vwin win vss pwl(0 0 {twake} 0 {twake + 20u} 1 {toff} 1 {toff + 50u} 0)
vamp amp vss pwl(0 0 {ton} 0 {ton + 1u} 1n {tstep} 1n {tstep + 1u} 10n {toff - 0.2m} 10n {toff - 0.1m} 0)
vcm cm vss pwl(0 0 {tcm} 0 {tcm + 0.5m} 11n {tstep - 0.5m} 11n {tstep} 0)

* BIAS LINES
* Diodes of 20 pU and 20 nU at the PTAT reference, as in the mirror bank.
xbiasp vbp vbp vbench vbench sg13_lv_pmos w=1u l=8u ng=1 m=20
bbiasp vbp vss i = {iref} * (temper + 273.15) / 300.15 * v(win)
xbiasn1 vbn vbn bn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=20
xbiasn2 bn1 vbn bn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=20
xbiasn3 bn2 vbn bn3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=20
xbiasn4 bn3 vbn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=20
bbiasn vbench vbn i = {iref} * (temper + 273.15) / 300.15 * v(win)

* CONTROLS
vact act_s vss pwl(0 0 {twake} 0 {twake + 20u} {vdd} {toff} {vdd} {toff + 50u} 0)
vactb act_bs vss pwl(0 {vdd} {twake} {vdd} {twake + 20u} 0 {toff} 0 {toff + 50u} {vdd})
vpre pre_s vss pwl(0 0 {twake} 0 {twake + 20u} {vdd} {tpre} {vdd} {tpre + 1u} 0)
vpreb pre_bs vss pwl(0 {vdd} {twake} {vdd} {twake + 20u} 0 {tpre} 0 {tpre + 1u} {vdd})
ract act_s act 10k
ractb act_bs act_b 10k
rpre pre_s pre 10k
rpreb pre_bs pre_b 10k

* LPF2 LINES
* Class AB pair with Io+ Io- = Iq2^2 and Io+ - Io- a tone of 1 nA, near what the test tone gives, then
* 10 nA, peak. While the 1 nA tone runs, both halves are raised together by cm, as the LPF2 halves rise
* at 4 CF.
bdiff diff vss v = v(amp) * sin(2 * pi * {ftone} * (time - {ton}))
bqui qui vss v = {iq} * (temper + 273.15) / 300.15 * v(win)
xg2p g2_p g2_p vbench vbench sg13_lv_pmos w=1u l=8u ng=1 m=8
xg2n g2_n g2_n vbench vbench sg13_lv_pmos w=1u l=8u ng=1 m=8
bg2p g2_p vss i = sqrt(v(diff) * v(diff) / 4 + v(qui) * v(qui)) + v(cm) + v(diff) / 2
bg2n g2_n vss i = sqrt(v(diff) * v(diff) / 4 + v(qui) * v(qui)) + v(cm) - v(diff) / 2

* DEVICE UNDER TEST
xenv vdda vss vbp vbn act act_b pre pre_b g2_p g2_n ienv coch_env
vload ienv vss 0.5
bcelsius celsius vss v = temper

.control
set num_threads=1
save i(vdda) i(vload) celsius vdda g2_p xenv.com xenv.in_p xenv.s xenv.p xenv.c
save xenv.e_p xenv.a_e xenv.vq_e
save @n.xenv.xmcc.nsg13_lv_pmos[ids] @n.xenv.xmps.nsg13_lv_pmos[ids]
save @n.xenv.xmrq1.nsg13_lv_nmos[ids] @n.xenv.xmic1.nsg13_lv_pmos[ids] @n.xenv.xmis1.nsg13_lv_pmos[ids]
tran 1u 15m 0 2u

* FIGURES
* An aborted run prints nothing. The rise time is printed only when ienv crosses both levels.
if time[length(time) - 1] > 14.99m
  linearize
  let ienv = i(vload)
  let idd = -i(vdda)
  let pedestal = mean(ienv[1200,1500])
  let mean_a1 = mean(ienv[4500,5500])
  let mean_cm = mean(ienv[8500,9500])
  let mean_a10 = mean(ienv[12300,13300])
  let ripple = vecmax(ienv[12800,13300]) - vecmin(ienv[12800,13300])

  let pedestal_na = pedestal * 1e9
  let mean_a1_na = mean_a1 * 1e9
  let rise_ratio_a1 = (mean_a1 - pedestal) / pedestal
  let mean_a10_na = mean_a10 * 1e9
  let cm_leak_pct = 100 * (mean_cm - mean_a1) / 11n
  let ripple_pct = 100 * ripple / mean_a10
  let supply_na = mean(idd[1200,1500]) * 1e9
  let powerdown_na = mean(idd[14500,15000]) * 1e9
  print pedestal_na mean_a1_na rise_ratio_a1 cm_leak_pct mean_a10_na ripple_pct supply_na powerdown_na

  * quiescent line currents over their PTAT values: Qe sink (Iu), smoother Itau_s and shift source (Iu/2)
  let iu_half = 0.25e-9 * (v(celsius)[1500] + 273.15) / 300.15
  let line_qe = abs(@n.xenv.xmrq1.nsg13_lv_nmos[ids])
  let line_itau_s = abs(@n.xenv.xmic1.nsg13_lv_pmos[ids])
  let line_shift = abs(@n.xenv.xmis1.nsg13_lv_pmos[ids])
  let ratio_qe = mean(line_qe[1200,1500]) / (2 * iu_half)
  let ratio_itau_s = mean(line_itau_s[1200,1500]) / iu_half
  let ratio_shift = mean(line_shift[1200,1500]) / iu_half
  print ratio_qe ratio_itau_s ratio_shift

  * clamp and precharge switch leakage onto c, and the smallest translinear Vgs, at rest
  let leak = abs(@n.xenv.xmcc.nsg13_lv_pmos[ids]) + abs(@n.xenv.xmps.nsg13_lv_pmos[ids])
  let leak_c_pa = mean(leak[1200,1500]) * 1e12
  let ut = 8.617333e-5 * (v(celsius)[1500] + 273.15)
  let vtap = mean(v(vdda)[1200,1500] - v(g2_p)[1200,1500])
  let vm1 = mean(v(xenv.com)[1200,1500])
  let vm2 = mean(v(xenv.in_p)[1200,1500] - v(xenv.com)[1200,1500])
  let vda = mean(v(vdda)[1200,1500] - v(xenv.s)[1200,1500])
  let vdb = mean(v(xenv.s)[1200,1500] - v(xenv.p)[1200,1500])
  let vp = mean(v(xenv.c)[1200,1500] - v(xenv.p)[1200,1500])
  let vout = mean(v(vdda)[1200,1500] - v(xenv.c)[1200,1500])
  let vsplit = mean(v(vdda)[1200,1500] - v(xenv.e_p)[1200,1500])
  let vcom = mean(v(xenv.e_p)[1200,1500] - v(xenv.vq_e)[1200,1500])
  let vra = mean(v(vdda)[1200,1500] - v(xenv.a_e)[1200,1500])
  let vrb = mean(v(xenv.a_e)[1200,1500] - v(xenv.vq_e)[1200,1500])
  let vmin = vtap
  foreach name vm1 vm2 vda vdb vp vout vsplit vcom vra vrb
    if $name < vmin
      let vmin = $name
    end
  end
  let vgs_min_ut = vmin / ut
  print leak_c_pa vgs_min_ut

  * 10 % to 90 % of the step from the pedestal to the mean at 1 nA
  let level10 = pedestal + 0.1 * (mean_a1 - pedestal)
  let level90 = pedestal + 0.9 * (mean_a1 - pedestal)
  let k = 1500
  while ienv[k] < level10 and k < 4500
    let k = k + 1
  end
  let k10 = k
  while ienv[k] < level90 and k < 4500
    let k = k + 1
  end
  if k < 4500
    let rise_ms = (time[k] - time[k10]) * 1e3
    print rise_ms
  end
end
.endc
.end
