# Resonator core: operating point without guesses

## Failure

The core_ac block bench, which has no Newton guesses, fell through gmin and source stepping to ngspice's transient operating point at tt, ss_cold and ff_hot, and printed a state that was still moving (at tt, 176 nA of core current, CF 3.47 kHz).

## Cause

Cutting the bench down showed three bench causes:

- The current-controlled sources that scaled the output currents by 1e9 stopped Newton. A single LPF with coch_bias converged once they were removed.
- The ideal PTAT sink on iref has no compliance, and at ss, 0 C and 1.32 V Newton did not converge with it, while the core with ideal vbp and vbn lines did.
- A second DC solution in the same ngspice run (the one before the ac sweep) failed where the first had converged.

## Fix

The core_ac bench reads the output as the difference of the load currents, sinks iref through a kit nMOS cascode with its gate at 0.6 V, and resets the circuit before each analysis. With the final core, plain Newton with dynamic gmin stepping reaches the live state at these points (core_ac, schematic):

| corner | cf_hz | peak_gain_db | iq_out_na | splitter_headroom_ut |
|---|---|---|---|---|
| tt | 1952 | 7.68 | 4.00 | 17.7 |
| ff_hot | 2092 | 7.48 | 4.72 | 8.82 |
| ff, 70 C, 1.08 V | 2092 | 7.44 | 4.60 | 8.78 |

## Open

At ss_cold and at ss, 0 C and 1.32 V the final core does not converge and the bench lands on a dead state (outputs near 0). The intermediate sizes (1u/8u pull and follower) converged at ss_cold. With ideal vbp and vbn lines at ss_cold, each LPF alone converges, and so does the core with either the g2 taps into LPF1 or the b taps into LPF2 removed, so it is the closed b loop (a DC loop gain of 20) that Newton does not get through, not the bias bank. A start-up path for that loop is not built yet. The power-down operating point still reaches its solution through the transient fallback. The channel benches converge at the three corners with the regenerated guesses of benches/lib/nodeset.spice.
