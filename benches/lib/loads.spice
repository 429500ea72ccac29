* NEXT-STAGE LOADS
* Each output feeds a diode-connected nMOS, as a current-input stage would; the 0 V sources read the currents.
* With noise_loads = 1 noiseless 100 kOhm resistors to 0.45 V stand in, so that .noise sees the
* channel alone and has a voltage to refer to.
.param noise_loads = 0
vload_p iout_p load_p 0
vload_n iout_n load_n 0
vload_e ienv load_e 0
.if (noise_loads == 1)
rload_p load_p load 100k noisy=0
rload_n load_n load 100k noisy=0
rload_e load_e load 100k noisy=0
vload load 0 dc 0.45 pwl(0 {0.45*(1 - power_on)} 20u 0.45)
.else
xload_p load_p load_p 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_n load_n load_n 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_e load_e load_e 0 0 sg13_lv_nmos w=0.5u l=0.13u
.endif
