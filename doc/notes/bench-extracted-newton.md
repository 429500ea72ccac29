# Benches: Newton on the extracted core

## Failure

With the core simulated from its extraction, the ac bench at ss_cold read a response of 1e-23 with its peak at the edge of the sweep, although the settling pass before it had ended in the live state (every capacitor node near 0.78 V at 1.08 V).

## Cause

The operating point of the small-signal pass starts from the settled state as a guess, and plain Newton ran out of its default 100 iterations before reaching it. gmin and source stepping then failed too, and ngspice fell back to a transient operating point from zero, which ends in the dead state.

## Fix

Both configurations set itl1=5000. With 1000 iterations Newton reached the live state on the extracted core at ss_cold (g2_p at 0.778 V, 3.52 nA in each output copy, ac 1819 Hz and 8.70 dB), and a later dr run on the schematic core at ss_cold needed more; with 5000 it reached g2_p at 0.778 V from the guess that had failed.
