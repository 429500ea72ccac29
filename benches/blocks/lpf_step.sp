LPF step response and precharge level, one coch_lpf1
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
xlpf vdda 0 vbp vbn act act_b pre pre_b gp gn sp sn kp kn coch_lpf1

* DIFFERENTIAL INPUT STEP
* Each splitter node takes the whole differential current, sunk at sp and sourced at sn.
istep_p sp 0 pwl(0 0 1.5m 0 1.501m 1n)
istep_n 0 sn pwl(0 0 1.5m 0 1.501m 1n)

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
save v(out) v(gp) v(gn)
tran 2u 4m
let out_before = -1
let out_after = -1
let t63 = -1
let gp_pre = -1
let gn_pre = -1
let gp_rest = -1
let gn_rest = -1
meas tran gp_pre find v(gp) at=195u
meas tran gn_pre find v(gn) at=195u
meas tran gp_rest avg v(gp) from=1.4m to=1.5m
meas tran gn_rest avg v(gn) from=1.4m to=1.5m
meas tran out_before avg v(out) from=1.4m to=1.5m
meas tran out_after avg v(out) from=3.9m to=4m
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
.endc
.end
