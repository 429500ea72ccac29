* SLEEP PASS OF THE WAKE BENCH
* The control block of the wake deck's sleep pass, which runs as an ngspice process of its own.
.control
set num_threads=1
set wr_singlescale
option noinit
option maxord=2

* power-on ramp from the all-zero operating point
alter vdda dc = 0
alter vddd dc = 0
alter vcm dc = 0
alter von dc = 0

* The clock is parked and en held low, so that the steps can grow to milliseconds. The sequencer
* idles in OFF either way, and the clock drives nothing analog.
alter @vclk[pulse] = [ 0 0 1e3 20n 20n 15.2388u 30.5176u ]
alter @ven[pwl] = [ 0 0 1e3 0 ]
save v(vdda)
tran 10u 20m 0 10m
wrnodev sleep.ic
.endc
