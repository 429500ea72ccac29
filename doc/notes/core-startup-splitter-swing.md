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
of more than one of these groups at once. The stop itself is numerical: with a looser voltage
tolerance the same case runs through the swing and the channel settles (below).

## Attempts

Each attempt was run on the split case at ff_hot with the extracted core.

1. Wiring removed by groups of nets, as above. The swing needs wiring on more than one group.
2. Compensation and bias of LPF2's splitter loop, each added to the extracted netlist by hand and run
   to 3 ms: 0.5 pF from each of s2_p and s2_n to vdda, 0.5 pF from LPF2's vq to vss, and twice the
   bias current of the follower that drives the splitter's diode (sg). The swing starts at 2.2 to
   2.6 ms in every case, with the same amplitude, so none of these loops sets it alone.
3. The three cases of the startup bench as ngspice processes of their own, side by side, so that the
   split case starts from the settled state with no history of the other two. It stopped at exactly
   the same point (3.545 ms, timestep too small on inp). With a step limit of 5 us it stopped at
   2.61 ms, with reltol 1e-3 at 0.25 ms, and second-order Gear stopped at 0.22 ms. With a voltage
   tolerance (vntol) of 10 uV instead of 1 uV it ran through the swing, which lasted from 2.2 to
   3.9 ms while the outputs fell from 220 to 17 nA.

## Fix

The startup bench runs with vntol = 10 uV, a third of a thousandth of UT, and its three cases run as
ngspice processes of their own, side by side. The split case then ends and the row reads 9.54 ms at
ff_hot, 13.02 ms at tt and 12.25 ms at ss_cold (`signoff sim signoff/channel.toml startup --corner C`,
core extracted), against 13.04 and 12.29 ms with 1 uV in one process. The bench took 12 minutes at
ff_hot, of which the split case took 11; the cases from vss and from vdda took about 2 minutes each,
against 6 and 4 one after the other in one process. The figure now fails when any case stops before
32 ms, instead of being read from a short record.

The swing itself is a property of the drawn core in this abnormal start, and it ends by itself. A
start-up aid that closes the precharge switch while a half carries far more than its Iq would take
the capacitors to their replica voltage before the splitters see such currents; none was built.
