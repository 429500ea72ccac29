coch_bias and coch_env operating point without guesses
.include corner.spice
.include cells.spice
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e15

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0
bref iref vss i = 10n * (temper + 273.15) / 300.15
bcelsius celsius vss v = temper

* ACTIVE AND QUIET
vact act vss {vdd}
vactb act_b vss 0
vpre pre vss 0
vpreb pre_b vss {vdd}

* LPF2 LINES AT IQ2
xg2p g2_p g2_p vbench vbench sg13_lv_pmos w=1u l=8u ng=1 m=8
xg2n g2_n g2_n vbench vbench sg13_lv_pmos w=1u l=8u ng=1 m=8
bg2p g2_p vss i = 4n * (temper + 273.15) / 300.15
bg2n g2_n vss i = 4n * (temper + 273.15) / 300.15

* DEVICES UNDER TEST
xbias vdda vss iref act act_b vbp vbn coch_bias
xenv vdda vss vbp vbn act act_b pre pre_b g2_p g2_n ienv coch_env
vload ienv vss 0.5

.control
set num_threads=1
save celsius vbp vbn xbias.top xenv.e_p xenv.vq_e xenv.s xenv.c xenv.com i(vload)
save @n.xenv.xmrq1.nsg13_lv_nmos[ids]

* DC OPERATING POINT
* The transient fallback is cut to 2 ps, so only Newton, gmin and source stepping can converge.
optran 1 1 1 1p 2p 0
op
let op_vbp = v(vbp)
let op_vbn = v(vbn)
let op_top = v(xbias.top)
let op_e = v(xenv.e_p)
let op_vq = v(xenv.vq_e)
let op_s = v(xenv.s)
let op_c = v(xenv.c)
let op_com = v(xenv.com)
let op_ienv = i(vload)
let op_qe = @n.xenv.xmrq1.nsg13_lv_nmos[ids]

* SETTLING FROM THAT POINT
* A state that the transient leaves again is not an operating point, so the nodes are compared after
* 4 ms, eight smoother time constants.
tran 10u 4m 0 20u
let last = length(time) - 1
let op_error = abs(op1.op_vbp - v(vbp)[last]) + abs(op1.op_vbn - v(vbn)[last]) + abs(op1.op_top - v(xbias.top)[last])
let op_error = op_error + abs(op1.op_e - v(xenv.e_p)[last]) + abs(op1.op_vq - v(xenv.vq_e)[last])
let op_error = op_error + abs(op1.op_s - v(xenv.s)[last]) + abs(op1.op_c - v(xenv.c)[last])
let op_error = op_error + abs(op1.op_com - v(xenv.com)[last])
let op_error_mv = 1e3 * op_error
let pedestal_na = 1e9 * op1.op_ienv
let ratio_qe = op1.op_qe / (0.5e-9 * (v(celsius)[last] + 273.15) / 300.15)
print op_error_mv pedestal_na ratio_qe
.endc
.end
