* START-UP CASE OF THE STARTUP BENCH: THE P LINES FROM VSS AND THE N LINES FROM VDDA
* The control block of one start-up case, which runs as an ngspice process of its own.
.control
set num_threads=1
set wr_singlescale
option noinit
save i(vload_p) i(vload_n) i(vload_e)
tran 10u 32m 0 50u
wrdata startup_split.dat i(vload_p) i(vload_n) i(vload_e)
.endc
