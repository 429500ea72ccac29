# Model bench: the pair's transfer

## Failure

A dc sweep of the input from -0.25 to 0.25 V on the whole block deck fell back to gmin stepping
and a transient operating point at every point and had not finished after 12 minutes at tt.

## Cause

Each point re-solves the resonator core with its loop closed through the buffered copies, and the
core's class A nodes do not follow a large input from one point to the next.

## Fix

The transfer is swept in a deck of its own with coch_ctl, coch_bias and coch_gm, each input line
loaded with four 4 pU taps as in the core. It takes 9 s at tt and gives the pair's
transconductance at rest and its 1 dB compression point, and the line pole from an ac analysis.
