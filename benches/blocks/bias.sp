coch_bias line ratios, diode headroom and power-down current
.include corner.spice
.include cells.spice
.option method=gear reltol=1e-4

* CORNER TEMPERATURE AS A NODE
btemp celsius 0 v=temper

* ACTIVE BANK
vsup vdda 0 {vdd}
vact act 0 {vdd}
vactb act_b 0 0
bref iref 0 i=10n*(temper+273.15)/300.15
xbias vdda 0 iref act act_b vbp vbn coch_bias

* UNIT READOUT
vtest vtest 0 {vdd}
vpu pu_drain 0 {vdd-0.5}
xpu pu_drain vbp vtest vtest sg13_lv_pmos w=1u l=8u ng=1 m=1
vnu nu_drain 0 0.5
xnua nu_drain vbn nu_1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnub nu_1 vbn nu_2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnuc nu_2 vbn nu_3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnud nu_3 vbn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* POWER-DOWN BANK
* Iref is off in power-down, so the reference source is zero.
vsup_off vdda_off 0 {vdd}
vact_off act_off 0 0
vactb_off act_b_off 0 {vdd}
iref_off iref_off 0 0
xbias_off vdda_off 0 iref_off act_off act_b_off vbp_off vbn_off coch_bias

.control
set num_threads=1
save celsius vdda vbp vbn i(vsup) i(vpu) i(vnu) i(vsup_off)

* DC OPERATING POINT WITHOUT GUESSES
* The transient fallback is cut to 2 ps, so only Newton, gmin and source stepping can converge here.
optran 1 1 1 1p 2p 0
op
let op_vbp = v(vbp)
let op_vbn = v(vbn)
optran 1 1 1 100n 10u 0

tran 2u 1m

* MEANS OVER THE LAST 100 POINTS
linearize
let last = length(time) - 1
let first = last - 100
let temp_c = v(celsius)[last]
let iref = 10e-9 * (temp_c + 273.15) / 300.15
let ut = 8.617333e-5 * (temp_c + 273.15)

let ratio_vbp = mean(i(vpu)[first,last]) / iref
let ratio_vbn = -mean(i(vnu)[first,last]) / iref
let vsg_ref_ut = mean(v(vdda)[first,last] - v(vbp)[first,last]) / ut
let vgs_ndiode_ut = mean(v(vbn)[first,last]) / ut
let supply_na = -mean(i(vsup)[first,last]) * 1e9
let powerdown_na = -mean(i(vsup_off)[first,last]) * 1e9
print ratio_vbp ratio_vbn vsg_ref_ut vgs_ndiode_ut supply_na powerdown_na

* op against the settled transient
let op_error_mv = 1e3 * vecmax(abs(op1.op_vbp - v(vbp)[last]) + abs(op1.op_vbn - v(vbn)[last]))
print op_error_mv
.endc
.end
