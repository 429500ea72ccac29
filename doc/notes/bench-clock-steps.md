# Sequenced benches: time steps spent on clock edges

## Failure

In a run at tt before this change, the wake bench took 6.4 minutes and its no-tone run alone 123 s
for 6.8 ms. The same no-tone deck with its largest step raised from 5 us to 20 us took 103 s for
6.3 ms (8053 time points), so the steps were not set by the step limit.

## Cause

The 32.768 kHz clock has edges of 20 ns, and ngspice places a breakpoint at each and restarts with
small steps after it. Of the 6841 time points after 1 ms in the no-tone record at tt, 4940 lay
within 0.5 us of a clock edge, and the tone record showed the same share. The clock only feeds the
sequencer's adc_bridge, so nothing analog moves at those edges.

## Fix

clock.spice takes clock_periods, after which the clock stops low. The wake, power and tone benches
stop it after 20 periods (610 us), once ready has risen (about 430 us in the wake bench and 330 us
in the others), and the power-down bench after 50 periods (1.53 ms), once the sequencer has gone
back to OFF after en falls at 1.1 ms. The sequencer then holds its state, so every figure is taken
with the same outputs as before. The copies at rest that run the compression tones hold the channel
with bench sources and load no sequencer, and they stop the clock after one period.
