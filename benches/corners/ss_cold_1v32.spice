.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=1.32 vddd=1.32
