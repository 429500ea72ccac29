# Dynamic range bench: settling pass with the tone on

## Failure

In the first version of the same-run guess, the dr bench's operating point with the next-stage
loads went through gmin and source stepping into the transient fallback at tt, and the fine ac
sweep that sets the tone frequency then peaked at its upper edge (8 kHz). The same copy of the
deck converged when its guess came from the ac bench.

## Cause

The drive source of the dr bench carried its 1 mV tone at 2 kHz from t = 0, so the settling
transient ended mid-cycle of a ringing response instead of at rest, and Newton did not converge
from that point.

## Fix

The drive has zero amplitude until the compression pass sets it with `alter`. In the sequenced
benches the tone amplitude is multiplied by (1 - bench_hold), so it is off in the settling pass.
A settling pass must end at rest: no source of the bench may move during it after precharge.
