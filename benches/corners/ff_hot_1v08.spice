.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=1.08 vddd=1.08
