# Resonator core: vq floating in power-down

## Failure

On the extracted core the wake bench failed its power-down check at ff_hot: LPF1's vq sat at
1.363 V, 43 mV above vdda, 150 us after the supplies came up with the channel off. On the schematic
the same node sat at 1.272 V.

## Cause

In power-down every device on vq is off (the Iq sink's footer, the reference diode and the gates of
the pair and the mirror cascodes), so vq keeps whatever charge the supply ramp coupled onto it and
moves only with femtoamps of leakage. The extracted wiring changed that coupling.

## Fix

A pMOS of 0.15 um / 2 um (MQT in each splitter), gated by act, ties vq to vdda while act is low. It is
released when act rises at the start of precharge, and is off with zero gate drive from then on.
