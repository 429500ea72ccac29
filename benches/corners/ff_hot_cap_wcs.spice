.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_wcs
.temp 70
.param vdd=1.32 vddd=1.32
