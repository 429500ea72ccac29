# Resonator core: vq floating in power-down

## Failure

On the extracted core the wake bench failed its power-down check at ff_hot: LPF1's vq sat at
1.363 V, 43 mV above vdda, 150 us after the supplies came up with the channel off. On the schematic
the same node sat at 1.272 V.

## Cause

In power-down every device on vq is off (the Iq sink's footer, the reference diode and the gates of
the pair and the mirror cascodes), so vq keeps whatever charge the supply ramp coupled onto it and
moves only with femtoamps of leakage. The extracted wiring changed that coupling.

## Fix tried and withdrawn

A pMOS of 0.15 um / 2 um in each splitter, gated by act, tied vq to vdda while act was low. With it
every transient of the channel at ff_hot ran three to seven times longer on the extracted core: the
ac bench's settling pass took more than 300 s against 95 s without the two devices (the same
deck, run by hand with and without them), and the dr bench at ff_hot did not finish in 45 minutes.
The operating point did not move (vq 0.929 V against 0.928 V). The cause of the slowdown was not
found, and the tie was removed.
