# Wake bench: starting point and the no-tone run

## Failure

- With the resized envelope, the wake bench's power-down operating point at tt had 83 nodes outside the rails, from -0.28 V (inside the k and e mirror stacks) to 1.63 V (between two devices of the foot switch). The run itself completed.
- The no-tone transient stopped with a timestep too small at 274.7 us, as bias_en rose, with the tone's amplitude set to zero; the run with the tone completed.

## Cause

- In power-down the envelope's splitter floats behind its foot switch, and its nodes see femtoamps. With an absolute current tolerance of 10 fA, Newton accepts nodes anywhere within a volt, and ngspice's transient fallback left them there. The first cut's wider devices leaked enough to pin the same nodes.
- With the input exactly at rest the two cells of the maximum tie, and the channel is exactly symmetric.

## Fix

- MFU, a 0.15 um / 1 um pMOS gated by act, ties the envelope's foot to vdda in power-down, so the splitter, its mirrors and the Qe reference rest at vdda with every device at zero drain voltage, where their conductance is that of their leakage over UT rather than of their saturated output. It adds a few picoamps through the off foot switch while active.
- The wake deck resolved 1 fA (abstol=1e-15) at the time; every bench now runs at 10 fA (abstol=1e-14). Its post script reads every node and branch of the starting point and fails if any lies more than 10 mV outside the rails.
- The no-tone run keeps the tone 80 dB down, which moves the envelope by under 0.1 pA.

Before MFU, the deck at 1 fA still started from a point 0.27 V outside the rails once the maximum cell went back to four-high stacks, and the floating nodes included LPF1's splitter nodes in the core, so the tolerance alone does not define a floating node.

## Results

With MFU an operating point of the wake deck at tt had no node outside the rails at 10 fA.

## Power and startup benches

Before MFU the power bench (10 fA, from power-down) stopped at tt with a timestep too small at 183 us, as bias_en rose, and the startup bench stopped at ss_cold at 194 us, where the two rectifier cells tie (no input) while the filters start from vss. Any one of several changes to the envelope let either run, so the stops were numerical rather than the fault of one device. With MFU and the four-high maximum cell, the first 0.4 ms of the power deck at tt and the first 1 ms of the startup deck at ss_cold ran at 10 fA.
