# Benches: NaN stalls at large swings

## Failure

- The start-up bench gained a case with the p side of both LPFs at vss and the n side (and the
  envelope smoother) at vdda. At tt this case stopped at 0.885 ms with "timestep too small"
  (reported at node inp), and every node voltage was NaN at that point. The mirrored split (p at
  vdda, n at vss) stopped at the same time. A maximum step of 1 us, trapezoidal integration,
  abstol = 1e-13 with vntol = 1e-7, and itl4 = 100 each left the failure in place (0.885 to
  0.897 ms).
- With the next-stage loads, the dr bench stopped the same way 140 us into its 24 mV tone at
  ss_cold, while the other nine tones ran.

## Cause

At 0.885 ms g2_p and g2_n cross near 0.47 V while both outputs carry about 6.7 uA. The nodes that
move fastest just before it are the envelope's in_n (23 to 33 mV) and the m2n stack, so the
rectifier hands over from one half to the other with one half almost cut off, as in the env
bench's handover failure. The NaN appears once the step has collapsed to about 1e-17 s. The
device evaluation that produces it was not found.

## Fix

Both benches integrate with first-order Gear (maxord = 1), which runs the split case through.
Start-up at tt (schematic, `signoff sim signoff/channel.toml startup --corner tt`) then reads
9.72 ms from vss, 1.23 ms from vdda and 7.74 ms split, against 9.6 ms for the worse of the first
two with second-order Gear before. The handover itself is not mended, and the other benches still
use second-order Gear.
