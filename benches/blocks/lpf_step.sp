LPF step response, precharge level and quiescent line currents
.include corner.spice
.include cells.spice
.option method=gear reltol=1e-4

* SUPPLIES AND CONTROLS
* Precharge is held for the first 200 us, then the step arrives once the halves rest.
vdda vdda 0 {vdd}
vact act 0 {vdd}
vactb act_b 0 0
vpre pre 0 pwl(0 {vdd} 200u {vdd} 200.1u 0)
vpreb pre_b 0 pwl(0 0 200u 0 200.1u {vdd})

* BIAS
breference iref 0 i = {10n/300.15} * (temper + 273.15)
rreference iref 0 10G
xbias vdda 0 iref act act_b vbp vbn coch_bias

* DEVICE UNDER TEST
xlpf vdda 0 vbp act act_b pre pre_b gp gn sp sn kp kn coch_lpf1

* DIFFERENTIAL INPUT STEP
* Each splitter node takes the whole differential current, sunk at sp and sourced at sn.
istep_p sp 0 pwl(0 0 1.5m 0 1.501m 1n)
istep_n 0 sn pwl(0 0 1.5m 0 1.501m 1n)

* SECOND LPF1 WITH COMMON TAP CURRENT
* The same step, with 7 nA fed into each k and s node through pMOS taps as the core's taps do,
* so that a mirror or tap headroom error shows up as a gain error.
xlpfc vdda 0 vbp act act_b pre pre_b gcp gcn scp scn kcp kcn coch_lpf1
icommon tapref 0 7n
xmtapref tapref tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmtapkp kcp tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmtapsp scp tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmtapkn kcn tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmtapsn scn tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
istepc_p scp 0 pwl(0 0 1.5m 0 1.501m 1n)
istepc_n 0 scn pwl(0 0 1.5m 0 1.501m 1n)
xmocp ocp gcp vdda vdda sg13_lv_pmos w=0.5u l=4u
xmocn ocn gcn vdda vdda sg13_lv_pmos w=0.5u l=4u
vocp ocp 0 0.5
vocn ocn 0 0.5

* LPF2 AT REST, WITH THE SAME COMMON TAP CURRENT
xlpf2 vdda 0 vbp act act_b pre pre_b g2p g2n s2p s2n k2p k2n coch_lpf2
xmtapk2p k2p tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmtaps2p s2p tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmtapk2n k2n tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmtaps2n s2n tapref vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmo2p o2p g2p vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmo2n o2n g2n vdda vdda sg13_lv_pmos w=8u l=8u ng=8
vo2p o2p 0 0.5
vo2n o2n 0 0.5
bunit kelvin 0 v = temper + 273.15

* OUTPUT TAPS INTO THE NEXT STAGE
xmop op gp vdda vdda sg13_lv_pmos w=0.5u l=4u
xmon on gn vdda vdda sg13_lv_pmos w=0.5u l=4u
vop op 0 0.5
von on 0 0.5
hdiff diff 0 vop 1e9
hminus ndiff 0 von 1e9
ediff out 0 diff ndiff 1

.control
set num_threads=1
save v(out) v(gp) v(gn) i(vop) i(von) i(vo2p) i(vo2n) i(vocp) i(vocn) v(kelvin)
tran 2u 4m
let out_before = -1
let out_after = -1
let t63 = -1
let gp_pre = -1
let gn_pre = -1
let gp_rest = -1
let gn_rest = -1
let g1p_rest = -1
let g1n_rest = -1
let g2p_rest = -1
let g2n_rest = -1
meas tran gp_pre find v(gp) at=195u
meas tran gn_pre find v(gn) at=195u
meas tran gp_rest avg v(gp) from=1.4m to=1.5m
meas tran gn_rest avg v(gn) from=1.4m to=1.5m
meas tran out_before avg v(out) from=1.4m to=1.5m
meas tran out_after avg v(out) from=3.9m to=4m
meas tran g1p_rest avg i(vocp) from=1.4m to=1.5m
meas tran g1n_rest avg i(vocn) from=1.4m to=1.5m
meas tran g2p_rest avg i(vo2p) from=1.4m to=1.5m
meas tran g2n_rest avg i(vo2n) from=1.4m to=1.5m
let target = out_before + 0.632*(out_after - out_before)
meas tran t63 when v(out)=$&target cross=last
if t63 > 1.5m
  let tau_us = (t63 - 1.5m)*1e6
  echo "tau_us = $&tau_us"
end
if out_after > -1
  let final_na = out_after - out_before
  echo "final_na = $&final_na"
end
if gp_rest > 0
  let error_p = 1000*(gp_pre - gp_rest)
  let error_n = 1000*(gn_pre - gn_rest)
  let precharge_mv = error_p
  if abs(error_n) > abs(error_p)
    let precharge_mv = error_n
  end
  echo "precharge_mv = $&precharge_mv"
end

* QUIESCENT LINE CURRENTS AGAINST THE PTAT DESIGN VALUES
* Iq1 = Iu and Iq2 = 8 Iu, with Iu = Iref/20 and Iref = 10 nA at 300.15 K. Both are read on the
* instances with common tap current, because a mirror with no input at all leaks at ff_hot.
let iu = 0.5e-9*v(kelvin)[0]/300.15
if g1p_rest > 0
  if g1n_rest > 0
    let ratio_g1 = sqrt(g1p_rest*g1n_rest)/iu
    echo "ratio_g1 = $&ratio_g1"
  end
end
if g2p_rest > 0
  if g2n_rest > 0
    let ratio_g2 = sqrt(g2p_rest*g2n_rest)/(8*iu)
    echo "ratio_g2 = $&ratio_g2"
  end
end

* STEP WITH COMMON TAP CURRENT
let common_before = 1
let common_after = 1
meas tran common_before avg i(vocp) from=1.4m to=1.5m
meas tran common_after avg i(vocp) from=3.9m to=4m
let common_before_n = 1
let common_after_n = 1
meas tran common_before_n avg i(vocn) from=1.4m to=1.5m
meas tran common_after_n avg i(vocn) from=3.9m to=4m
if common_after > 0
  if common_after_n > 0
    let final_common_na = 1e9*((common_after - common_before) - (common_after_n - common_before_n))
    echo "final_common_na = $&final_common_na"
  end
end
.endc
.end
