# Model bench: power-down current

## Failure

The block deck first read the OFF current from an operating point with the bias and the reference
off. At tt Newton failed, gmin and source stepping failed, and the transient fallback took 130 s.
A transient that started from the settled active state with the bias off stopped at its first
step.

## Cause

In power-down many nodes sit between off devices and carry femtoamps, which Newton cannot resolve
from a cold start, and the settled active state is far from consistent once the bias is off.

## Fix

A third pass ramps the supplies up with the bias and the reference off and reads the mean supply
current 1 to 2 ms later, as the pd bench reads its window. It costs about 55 s at tt and read
0.57 nA.

At ss_cold the first point of that ramp did not converge either, and with every node started at
0 V (uic) and second-order Gear, as in the power bench, the run stopped at 0.42 ms with a timestep
too small on the bench's second envelope: its input pair was fed from the reference, so in
power-down its square-root law sat at zero current. The pair now stays on, since it sits on the
bench's own supply, and the pass then runs through at ss_cold in 44 s and reads 0.12 nA (a run of
the pass alone, from the block deck of the ss_cold run). The model bench at ff_hot read 4.95 nA,
beside 4.92 nA from the pd bench.
