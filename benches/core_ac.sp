Resonator core alone, driven by bench taps
.include $ROOT/benches/lib/supplies.spice

* CONTROLS HELD ACTIVE
bact act 0 v = v(vdda)
vactb act_b 0 0
vpre pre 0 0
bpreb pre_b 0 v = v(vdda)
bkelvin kelvin 0 v = temper + 273.15

* BIAS LINE
* A pU diode fed one unit of the PTAT reference stands in for coch_bias.
bunit_p vbp 0 i = {0.5n/300.15} * (temper + 273.15)
xdiode_p vbp vbp vdda vdda sg13_lv_pmos w=1u l=8u

* INPUT LINES
* 4 pU splitter diodes at Iqs = 4 Iu, with a differential AC current of 1 nA
bgin_p gin_p 0 i = {2n/300.15} * (temper + 273.15)
bgin_n gin_n 0 i = {2n/300.15} * (temper + 273.15)
iac_p gin_p 0 dc 0 ac 0.5n
iac_n gin_n 0 dc 0 ac 0.5n 180
xgin_p gin_p gin_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xgin_n gin_n gin_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4

xdut vdda 0 vbp act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n coch_core

* NEXT STAGE
* the envelope's four taps on each g2 line, and diode loads on the output copies
xenv_p env_p g2_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xenv_n env_n g2_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4
benv_p env_p 0 v = 0.5 * v(vdda)
benv_n env_n 0 v = 0.5 * v(vdda)
vload_p iout_p load_p 0
vload_n iout_n load_n 0
xload_p load_p load_p 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_n load_n load_n 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
* Newton, gmin or source stepping only: a transient fallback of 2 ps cannot converge, so a failed
* point stops the run instead of becoming a transient one.
optran 1 1 1 1p 2p 0
op
wrdata op.dat i(vload_p) i(vload_n) v(kelvin)

save i(vload_p) i(vload_n)
ac dec 40 10 20k
let response = mag(i(vload_p) - i(vload_n))
wrdata ac.dat response
.endc
.end
