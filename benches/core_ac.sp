Resonator core alone, driven by bench taps
.include $ROOT/benches/lib/supplies.spice

* CONTROLS HELD ACTIVE
vact act 0 {vdd}
vactb act_b 0 0
vpre pre 0 0
vpreb pre_b 0 {vdd}

* BIAS LINES
* A pU diode and an nU diode, each fed one unit of the PTAT reference, stand in for coch_bias.
bunit_p vbp 0 i = {0.5n/300.15} * (temper + 273.15)
xdiode_p vbp vbp vdda vdda sg13_lv_pmos w=1u l=8u
bunit_n 0 vbn_feed i = {0.5n/300.15} * (temper + 273.15)
vbn_read vbn_feed vbn 0
xdiode_n1 vbn vbn dn1 0 sg13_lv_nmos w=0.3u l=0.13u
xdiode_n2 dn1 vbn dn2 0 sg13_lv_nmos w=0.3u l=0.13u
xdiode_n3 dn2 vbn dn3 0 sg13_lv_nmos w=0.3u l=0.13u
xdiode_n4 dn3 vbn 0 0 sg13_lv_nmos w=0.3u l=0.13u

* INPUT LINES
* 4 pU splitter diodes at Iqs = 4 Iu, with a differential AC current of 1 nA
bgin_p gin_p 0 i = {2n/300.15} * (temper + 273.15)
bgin_n gin_n 0 i = {2n/300.15} * (temper + 273.15)
iac_p gin_p 0 dc 0 ac 0.5n
iac_n gin_n 0 dc 0 ac 0.5n 180
xgin_p gin_p gin_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xgin_n gin_n gin_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4

xdut vdda 0 vbp vbn act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n coch_core

* NEXT STAGE
* the envelope's four taps on each g2 line, and diode loads on the output copies
xenv_p env_p g2_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xenv_n env_n g2_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4
venv_p env_p 0 0.6
venv_n env_n 0 0.6
vload_p iout_p load_p 0
vload_n iout_n load_n 0
xload_p load_p load_p 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_n load_n load_n 0 0 sg13_lv_nmos w=0.5u l=0.13u

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit
save i(vload_p) i(vload_n)
ac dec 40 10 20k
let response = mag(i(vload_p) - i(vload_n))
wrdata ac.dat response
.endc
.end
