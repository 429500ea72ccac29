# Resonator core: splitter swing in the split start-up at ff_hot

## Failure

On the extracted core the startup bench at ff_hot did not finish in its 20 minutes
(`signoff sim signoff/channel.toml startup --corner ff_hot`). The cases from vss and from vdda
ran through their 32 ms in 6.1 and 3.6 minutes; the case with the p lines at vss and the n lines at
vdda did not. In the clean-clone run of .ci/run the same case stopped at 3.54 ms with a timestep too
small on the input node inp. On the schematic the whole bench took about half a minute at ff_hot.

## What was seen

The split case, run alone to 3.6 ms (extracted core, no other change), steps at about 25 ns from
2 ms on. From then LPF2's splitter nodes and its vq swing with a period of about 9.3 us (s2_p
0.81 to 1.28 V, s2_n 0.99 to 1.29 V, vq2 0.74 to 1.05 V) while the outputs carry 40 to 220 nA,
ten to fifty times their rest current. LPF1's capacitors sit near 1.05 V and LPF2's near 1.1 V.

## Cause

Not found. With every wiring capacitor of the extraction removed, the same run to 2.6 ms shows no
swing (s2_p moves 0.08 V after 2.2 ms) and takes 142 steps there instead of about 1,700. Removing
the wiring capacitors of any one group alone leaves the swing in place: the s2 nets, LPF2's vq,
all of LPF2's own nets with s2 and k2, vbp, the capacitor nodes g1 and g2, all of LPF1's own nets
with s1 and k1, and the input, control and output nets. The swing therefore needs wiring on nets
of more than one of these groups at once. Whether the channel would settle from that state later
than 30 ms, or at all, is not known, because the case was not run to its end.

## Fix

None yet; the startup row at ff_hot stands in signoff/pending. The next step is a small-signal
loop analysis of LPF2's splitter and vq loop about a state taken from the swing, with the
extracted wiring.
