# Channel operating point without guesses

## Failure

A plain operating point of the whole channel fails. The circuit is the ac bench's, with the
controls held active, no settling pass, no .nodeset and no .ic, and ngspice's transient fallback
cut to 2 ps, so only Newton, gmin stepping and source stepping can converge. The core is extracted
and the other blocks are simulated from their schematics.

| Corner | Envelope as drawn in the schematic | Envelope replaced by a resistor on ienv |
|---|---|---|
| tt | Newton, both gmin steppings and source stepping fail (82 s) | dynamic gmin stepping, 18.8 s, 4.02 nA in each output |
| ss_cold | all fail (95 s) | all fail (71 s) |
| ff_hot | source stepping, 61.6 s, 4.88 nA in each output, ienv 0.335 nA | dynamic gmin stepping, 16.7 s, 4.81 nA in each output |

Note that at ss_cold the channel fails even without the envelope, so mending the envelope alone
cannot make that corner converge.

## What was found

The envelope was run alone, with the bias bank, g2_p and g2_n held by ideal sources, ideal active
controls and the same cut fallback (schematic, tt unless stated).

- A dc sweep of g2 = g2_p = g2_n from vdda down to 0 V in 5 mV steps follows one continuous
  solution, and the same sweep upwards retraces it. Below about 0.62 V the taps source 1.2 to
  1.7 uA, k_p and e_p climb to within 50 mV of vdda, the splitter diode current x falls below
  10 pA and ienv to 1 pA. This state with no current is the continuation of the live one, not a
  second solution.
- At 0.3 V the cold operating point fails, but Newton converges at once when the sweep's
  solution is given as .nodeset. The solution is lost by Newton from the zero start.
- At 0.3 V the splitter alone (in_p and in_n held at 0.5 V) converges, and so does the maximum
  cell fed by ideal 0.3 pA inputs. Splitter and maximum cell together fail, and they converge
  again when the upper devices of the copies MTP and MTN are replaced by a source at vdda. The
  copies' inner nodes then carry a fraction of a picoamp.
- At ss_cold the cold operating point fails at g2 from 0 to 0.5 V and at 1.0 V, where the taps
  carry femtoamps. At 1.0 V the taps, the k and e mirrors and their foot alone (e_p and e_n held
  by sources) already fail, and they converge when the twelve-high mirror stacks are cut to one
  device each.

Inside the channel the loss does not come back through a DC path. With the taps gated by an ideal
copy of g2 (clamped to the rails or not), or with every bias and control input of the envelope
taken from an ideal copy, the channel's operating point still fails at tt (81, 88 and 69 s). The
envelope's own Newton fails on the values that g2, vbp and the controls pass through while the
stepping moves the rest of the channel.

## Tried and not kept

Each aid was added to a scratch copy of the envelope's netlist and run in the same decks. The
envelope as drawn reads a pedestal of 0.249, 0.190 and 0.327 nA at tt, ss_cold and ff_hot in the
env_op block bench.

| Aid | Envelope alone, cold operating point at g2 = 0 to vdda in 0.1 V steps | Pedestal (env_op block bench) | Channel, tt |
|---|---|---|---|
| Detector on com (a 2 nU copy against Iu/8, a second stage, and 0.15 um / 10 um pMOS from e_p and e_n to foot_e) | still fails at 0.3 V, tt | | |
| pMOS 12 um / 0.5 um on vbp between each tap and its node (about 50 nA at most) | converges at all 13 points, tt | 0.247 nA at tt, 0.368 nA at ff_hot (+12%), fails at ss_cold | |
| The same limiter at each tap's source | converges at all 13 points, tt; fails at 0, 0.3, 0.9 and 1.0 V, ss_cold | 0.248 nA at tt, 0.325 nA at ff_hot, fails at ss_cold | |
| Iu/8 floor (two 0.5 um / 16 um pMOS on vbp) into k_p, k_n, e_p and e_n | fails at 0.1 to 0.4 V, tt; fails at 0 to 0.5 V, ss_cold (1.0 V now converges) | | fails, 86.7 s |
| Floors and source limiters | fails only at 1.0 V, ss_cold, of 39 points at tt, ss_cold and ff_hot | | fails, 86.0 s |
| Floors, source limiters and a third maximum-cell input of Iu/8 | fails at g2_p = 0.9 V with g2_n = 1.1 V and the reverse, tt, where the envelope as drawn converges at all 12 unequal pairs tried | | fails, 76.1 s |
| Floors and tap cascodes on an ideal gate 0.3 V below vdda (about 60 nA at most) | converges at all 13 points, tt (cascodes without the floors) | | fails, 88.5 s |

The detector aid engages (its pull-down gate sits at vss) but cannot hold x, because the taps in
triode pin e_p within 60 mV of vdda. With the ideal cascode gate 0.45 V below vdda (about
0.85 uA at most) the cold operating point of the envelope alone failed at 0.4 and 0.6 V, so a limit
only helps near tens of nanoamps, and the pedestal then depends on where the limiter sits.

## Status

Not mended. The envelope as drawn is unchanged, and the benches keep their settling passes. A fix
must keep the envelope's Newton converging on every state that the channel's stepping passes
through, not only at fixed g2, and ss_cold needs a fix outside the envelope as well.
