.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_bcs
.temp 0
.param vdd=1.08 vddd=1.08
