# Resonator core: k and s mirror drains

## Failure

The k to s mirror of each half (12 short nMOS in series under a long cascode gated by k) had its input cascode drain at k (0.17 V) and its output cascode drain at s (1.1 V). Swept alone at ff_hot with 6 nA into k, its gain was 1.028. With 7 nA of common tap current, such an error lands on LPF1's splitter (Iq1 = 0.5 nA) as a common-mode current and raises LPF1's gain.

A single cascode line for both cascodes did not cure it: with the gate at 0.25 to 0.35 V the gain stayed between 1.004 and 1.009 at 6 nA, because the output cascode still passes its own drain voltage down to the stack, and the stack (W/L 2.3) leaves too little voltage for an input cascode to saturate.

After the cascodes were fixed, the taps themselves differed: in the lpf_step bench at ff_hot a tap into k (drain at 0.3 V) delivered 7.065 nA and the same tap into s (drain at 1.14 V) 7.029 nA, from channel-length modulation and the junction leakage of the drains.

## Fix

- Each side of the mirror has two cascodes. The upper pair (0.3u/10u) is gated by the mirror input km, so the output side's lower cascode sees the input side's drain, and the lower pair (2u/5u) is gated by the stack gate. Swept alone, the gain is 1.0014 at 6 nA at ff_hot and within 0.02% at tt and ss_cold.
- The k taps reach km through a pMOS cascode gated by vq and sized so that it holds k near s at the resting k current. The k and s taps then read 6.991 and 6.995 nA in the same run.

The mirror still loses accuracy below about 1 nA at ff_hot (gain 1.026 at 1 nA, swept alone), where the stack runs out of drain voltage; at rest every k node carries 6 to 12 nA.
