# Envelope bench: stall at the power-down edge

## Failure

The env block bench stopped at ss, 0 C, 1.32 V with "timestep too small" at 13.5246 ms, reported at vbp, 25 us into the 50 us power-down edge of the bias window and of act. It printed nothing there. The other corners and crossings ran to the end.

## Cause

The stall is a Newton failure at a fixed instant, not a step-size limit:

- It stays at 13.5246 ms with the maximum step cut from 2 us to 1 us, with vntol at its default and with itl4 raised from 10 to 100.
- The run passes with abstol at its default of 1 pA or with first-order Gear, and the figures of the two runs agree within 1%.

At that instant act is at 0.67 V. The clamp MCP has just pulled p to vdda, and the gate capacitance of MDB (between p and s) kicked s up to 35 mV above vdda. M3 is already off because MCD holds com near vss, so s returns to vdda only through MIS conducting in reverse, with its gate on vbp. Meanwhile MCC pulls the smoother capacitor c up at about 50 mV/us. With abstol at 0.1 pA, second-order Gear found no solution on these nodes. The circuit has no fault there. The 35 mV over vdda forward-biases the junctions at s by only 35 mV, s returns to vdda, and the power-down current settles at 0.085 nA.

## Fix

The bench runs first-order Gear (maxord = 1) and keeps the tight tolerances, as the channel benches do against stalls at their edges. With a 2 us maximum step the tone at 2 kHz still has 250 points a period.

| run (`make block BENCH=env`, schematic, ss, 0 C, 1.32 V) | pedestal | rise over pedestal at 1 nA | rise time | power-down current |
|---|---|---|---|---|
| former maximum cell, second order, abstol 1 pA | 0.240 nA | 1.90 | 0.85 ms | 0.085 nA |
| former maximum cell, first order | 0.240 nA | 1.89 | 0.85 ms | 0.085 nA |
| re-sized maximum cell, first order | 0.236 nA | 1.87 | 0.85 ms | 0.085 nA |

The re-sized cell is described in "Envelope maximum cell below 4 UT". It stalled at the same instant with second-order Gear.
