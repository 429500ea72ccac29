# Resonator core: splitter swing in the split start-up at ff_hot

## Failure

On the extracted core the startup bench at ff_hot did not finish in its 20 minutes
(`signoff sim signoff/channel.toml startup --corner ff_hot`). The cases from vss and from vdda ran
through their 32 ms; the case with the p lines at vss and the n lines at vdda did not. In the
clean-clone run of .ci/run the same case stopped at 3.54 ms with a timestep too small on the input
node inp. The bench was then run at a voltage tolerance of 10 uV instead of 1 uV, which carried
the split case through a swing of LPF2's splitter from 2.2 to 3.9 ms in 11 minutes.

## What was seen

Every run below is the split case at ff_hot on the extracted core, started from the bench's own
settled state, with LPF2's single-ended nodes saved at steps of at most 1 us.

- In the swing, s2_p snaps between about 0.85 and 1.27 V every 7 to 25 us, and vq jumps with it
  (0.07 V for 0.35 V on s2_p), then relaxes at a few mV/us until the next snap.
- The b taps carry 30 to 50 times Iq2 into k2 and s2 at that time, because g1 is still far from
  rest. The k cascode MKC then needs so much gate drive that k2_p sits 30 to 60 mV below vdda
  (1.26 to 1.29 V at 1.32 V), where the k taps run in triode.
- The splitter's own foot stays at 5 mV, so the pair's return path plays no part.

## Cause

vq closes a positive loop through the k cascodes. With the k taps in triode, their current follows
k2, and k2 follows vq through MKC, so a rise of vq cuts the current that the k mirror sinks from
s2 and s2 rises. The pair MQP/MQN (64 um2 of gate each) couples s2 straight back into vq, which is
held only by the reference diode MR2 at Iq2. When a half is near its crossover, s2 has almost no
conductance, the loop gain exceeds one and s2 snaps to the other rail. vq, which the Iq sink can
pull down only at Iq2, then relaxes until the next snap, so the swing is a relaxation
oscillation of vq. It needs the wiring of several net groups because its gain is the product of
the coupling into vq and the capacitance of s2 and k2, which is also why only a looser voltage
tolerance carried the solver through it.

| Run | Steps | Swing | Time |
|---|---|---|---|
| as drawn, vntol 10 uV | 1 us | 2.2 to 2.3 ms, s2_p 0.77 to 1.25 V, vq 0.89 to 0.98 V | 2.6 min |
| as drawn, default tolerance | 1 us | not finished, stopped by hand | over 18 min |
| 0.5 pF from each s2 node to its sg, bypassing the follower | 1 us | from 2.6 ms, s2 0.86 to 1.27 V, vq 0.81 to 1.05 V | 3.5 min |
| gates of both MKC held at 0.925 V by an ideal source | 1 us | none | 1.7 min |
| 1.5 pF from vq to vdda | 1 us | none | 1.3 min |
| 5 pF from vq to vdda | 1 us | none | 1.2 min |

The earlier runs with 0.5 pF from vq to vss, 0.5 pF on each s2 node or twice the follower feed
left the swing in place, since none of them takes vq out of the loop.

## Fix, withdrawn

LPF2's splitter held vq with nine cap_cmim units of 28.1 um (CQ1 to CQ9, 10.7 pF) from vq to
vdda, drawn as a 3 by 3 array in the free corner right of the filter capacitors. Two smaller
steps came first:

- 64 um2 of pMOS gate from vq to vdda (about 0.7 pF) was too small. The split case then stopped at
  2.64 ms with a timestep too small on inp, and at steps of at most 1 us it swung from 2.62 ms.
  With 9.3 pF or 15 pF of ideal capacitor added on vq in that drawing, it ran to 4.5 ms without a
  swing at steps of at most 1 us and of at most 50 us.
- A pMOS gate of 1008 um2 removed the swing, but its gate current raised vq at tt from 0.511 to
  0.631 V, and the ac bench read 1998.7 Hz and 9.90 dB against 1977.9 Hz and 7.80 dB. The
  capacitor is therefore MIM.

The startup bench now runs at the default voltage tolerance, and every case ends at 32 ms. With
the MIM capacitor drawn, the core keeps its figures: core_cf reads 1962.2, 1818.0 and 2124.2 Hz
at tt, ss_cold and ff_hot (`signoff run signoff/core.toml`, which passes DRC and LVS), and the ac
bench reads 1977.9 Hz and 7.803 dB at tt against 1977.9 Hz and 7.803 dB before.

| Corner | t_start_ms | Bench | Split case |
|---|---|---|---|
| tt | 13.01 | 3.6 min | 70 s |
| ss_cold | 12.26 | 10.3 min | 4.2 min |
| ff_hot | 9.56 | 2.4 min | 74 s |

The figures come from `signoff sim signoff/channel.toml startup --corner C` on the extracted core.
At ff_hot the bench took 12 minutes before, of which the split case took 11. At ss_cold the case
from vdda is now the slowest (8.8 minutes, against 3.8 from vss), on a machine shared with other
runs.

## Why the capacitor was withdrawn

In the first clean-clone run of CI with the capacitor, the wake bench at ss_cold read t_env of
4.27 ms against 3 ms (2.51 ms at tt and 2.26 ms at ff_hot, against 2.27 and 2.04 ms before), and
the power bench at tt read 168.5 nW with the supply current still rising 2 ms after ready. vq is
not precharged, so after power-down the capacitor leaves it far from its resting value, and the
Iq2 line moves 10.7 pF by hundreds of millivolts in milliseconds. In the same run the dr bench's
live point at ss_cold ended its 1.5 ms SETTLE pass with the g2 lines at 1.079 V, near vdda,
with vq at 0.657 V.

The capacitor, its drawing and the default tolerance were therefore taken back out: the split
start-up at ff_hot swings again and runs at vntol = 10 uV. The cause above stands. A fix must keep
vq where it is after power-down, for example a smaller capacitor (1.5 pF already removed the swing,
about a seventh of the charge) or a capacitor that precharge ties to a replica of vq, and must then
be checked on the wake and the live point at ss_cold as well as on the split start-up. The swing
stays in signoff/pending.
