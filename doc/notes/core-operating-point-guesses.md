# Resonator core: operating point without guesses

## Failure

The core_ac block bench, which has no Newton guesses, fell through gmin and source stepping to ngspice's transient operating point at tt, ss_cold and ff_hot, and printed a state that was still moving (at tt, 176 nA of core current, CF 3.47 kHz).

## Cause

Cutting the bench down showed three bench causes, none of them in the core:

- The current-controlled sources that scaled the output currents by 1e9 stopped Newton. A single LPF with coch_bias converged once they were removed.
- The ideal PTAT sink on iref has no compliance, and at ss, 0 C and 1.32 V Newton did not converge with it. The core with ideal vbp and vbn lines converged at that crossing.
- A second DC solution in the same ngspice run (the one before the ac sweep) failed where the first had converged.

## Fix

The core_ac bench reads the output as the difference of the load currents, sinks iref through a kit nMOS cascode with its gate at 0.6 V, and resets the circuit before each analysis. Plain Newton with dynamic gmin stepping now reaches the live state at tt, ss_cold, ff_hot and ff at 70 C and 1.08 V (core_ac, schematic).

| corner | cf_hz | peak_gain_db | iq_out_na |
|---|---|---|---|
| tt | 1908 | 7.30 | 4.00 |
| ss_cold | 1740 | 7.84 | 3.52 |
| ff_hot | 2092 | 7.05 | 4.73 |
| ff, 70 C, 1.08 V | 2092 | 7.01 | 4.60 |

At ss, 0 C and 1.32 V the bench still does not converge: Newton fails with the cascoded reference and lands in a dead state (outputs near 0). It converged there with a plain nMOS mirror as the reference, whose current was 1.8 times too high at tt, so the failure follows how the bias block meets the reference at that crossing rather than a loop of the core. The power-down operating point still reaches its solution through the transient fallback.
