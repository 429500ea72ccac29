* CLOCK AND RESET
* 32.768 kHz with 20 ns edges; reset is released after 5 us
* With clock_periods = N the clock stops low after N periods, and 0 runs it throughout. A bench
* stops it once the sequencer rests in its last state, because the clock drives nothing analog and
* its edges set about three quarters of the time steps of a run.
.param clock_periods = 0
vclk clk 0 pulse(0 {vddd} 0 20n 20n 15.2388u 30.5176u {clock_periods})
vrst rst_n 0 pwl(0 0 5u 0 5.02u {vddd})
