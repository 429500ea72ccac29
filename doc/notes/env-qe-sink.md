# Envelope Qe sink away from the drain of the vbn diode

## Failure

The sink that sets the envelope's Qe (MRQ1 to MRQ4, 2 nU) hung under the reference pair at about 1.0 V at ff_hot, while the vbn diode is set with its drain near 0.46 V. Short nMOS stacks change their current with drain voltage, so the line ran high when hot.

## Fix

- The sink is now a copy of the vbn diode's own stack (four 0.3 um / 0.13 um devices, 1 nU) under a 0.15 um / 10 um cascode MRQC.
- The cascode's gate hold_e sits one pMOS drop above vbn (MHF, four 0.3 um / 8 um devices in series, fed Iu/2 by MHS from vbp), as the node top does in the mirror bank, so the stack's drain stays near 0.42 V at tt and 0.33 V at ff_hot.
- The env and env_op block benches print the line's current over its PTAT value (ratio_qe).

A half nU (eight devices in series) read 0.895 of its value at ss_cold with the real bias bank, because its response to drain voltage differs from the diode's four-device stack.

## Results

| ratio_qe, schematic | tt | ss_cold | ff_hot | ss, 0 C, 1.32 V | ff, 70 C, 1.08 V |
|---|---|---|---|---|---|
| env_op bench (coch_bias feeding the envelope) | 0.964 | 0.949 | 0.976 | 0.961 | 0.977 |
| env bench (ideal bench diodes) | 1.040 | 1.007 | 1.076 | | |

The bias bench reads the vbn unit at 0.0494, 0.0484 and 0.0513 of iref at tt, ss_cold and ff_hot, and the vbp unit at 0.0501, 0.0501 and 0.0504.
