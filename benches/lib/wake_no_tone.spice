* NO-TONE RUN OF THE WAKE BENCH
* The control block of the wake deck's no-tone copy, which runs as an ngspice process of its own.
.control
set num_threads=1
set wr_singlescale
option noinit
option maxord=2
save i(vload_e)
tran 2u 6.3m 0 5u
wrdata wake_quiet.dat i(vload_e)
.endc
