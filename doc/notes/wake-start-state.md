# Wake bench: starting point and the no-tone run

## Failure

- With the resized envelope, the wake bench's power-down operating point at tt had 83 nodes outside the rails, from -0.28 V (inside the k and e mirror stacks) to 1.63 V (between two devices of the foot switch). The run itself completed.
- The no-tone transient stopped with a timestep too small at 274.7 us, as bias_en rose, with the tone's amplitude set to zero; the run with the tone completed.

## Cause

- In power-down the envelope's splitter floats behind its foot switch, and its nodes see femtoamps. With an absolute current tolerance of 10 fA, Newton accepts nodes anywhere within a volt, and ngspice's transient fallback left them there. The first cut's wider devices leaked enough to pin the same nodes.
- With the input exactly at rest the two cells of the maximum tie, and the channel is exactly symmetric.

## Fix

- The wake deck resolves 1 fA (abstol=1e-15). Its post script reads every node and branch of the starting point and fails if any lies more than 10 mV outside the rails.
- The no-tone run keeps the tone 80 dB down, which moves the envelope by under 0.1 pA.

## Results

The starting point now spans -1.1 mV to 1.2004 V at tt and -0.8 mV to 1.08 V at ss_cold.

## Power bench

The power bench also starts from power-down with the 10 fA tolerance of the configuration's header. With the resized envelope it stopped at tt with a timestep too small at 183 us, as bias_en rose. Any one of three changes to the envelope let it run at 10 fA (no MOE, the first cut's foot switch, the first cut's mirrors), so the stop is numerical rather than a fault of one device. A copy of its deck with abstol=1e-15 ran to the end and read 213.4 nW at tt (schematic), against 233 nW for the first cut. The bench itself was not changed here.
