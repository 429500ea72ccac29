# Benches: NaN stalls in transients

## Failure

- The start-up bench gained a case with the p side of both LPFs at vss and the n side (and the
  envelope smoother) at vdda. At tt this case stopped at 0.885 ms with "timestep too small"
  (reported at node inp), and every node voltage was NaN at that point. The mirrored split (p at
  vdda, n at vss) stopped at the same time. A maximum step of 1 us, trapezoidal integration,
  abstol = 1e-13 with vntol = 1e-7, and itl4 = 100 each left the failure in place (0.885 to
  0.897 ms).
- The power-on settling passes stopped the same way: the ac bench at ss_cold and 1.32 V at 2.7 us
  in the supply ramp, the dr bench at ss_cold at the enable edge (30 us), and 6 of 30 mismatch
  samples of the offset bench at tt (with the settling pass's controls) at the enable edge. Which
  runs failed changed with the integration order and the step limit, and none failed with a
  maximum step of 1 us.

## Cause

The last good point before each stop is smooth, and the step that fails is the first long one
after a run of growing steps. Newton then leaves the region where the device models are finite,
and the NaN stays in the solution while the step is cut down to about 1e-17 s. In the split case
the step fails where g2_p and g2_n cross near 0.47 V with both outputs at about 6.7 uA, and the
fastest nodes just before it are the envelope's in_n (23 to 33 mV) and its m2n stack, so the
rectifier hands over from one half to the other with one half almost cut off, as in the env
bench's handover failure. The device evaluation that first gives NaN was not found.

## Fix

- Every settling pass takes steps of at most 1 us, and the bias comes on 10 us after the
  reference. With both at 30 us, 2 of 30 mismatch samples of the offset bench with the settling
  pass's controls still stalled at the edge with 1 us steps (samples 23 and 28), and first-order
  Gear saved only one of them. Raising the bias 10 us after the reference ran samples 7, 23 and 28
  through with second-order Gear.
- The start-up bench integrates with first-order Gear (maxord = 1), which runs the split case
  through. Start-up at tt (schematic) then reads 9.74 ms from vss, 1.21 ms from vdda and 7.76 ms
  split, against 9.6 ms for the worse of the first two with second-order Gear before.

The stall itself is not mended, so a transient with long steps across a fast edge or a handover
can still stop this way.
