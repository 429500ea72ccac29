# Envelope mirrors below their saturation voltage at ff_hot

## Failure

With the pedestal lowered, the env block bench printed 0.52 nA of pedestal at ff_hot against 0.29 nA designed. An operating point of the block showed both splitter diodes at 0.227 nA while the common-mode devices drew 0.098 nA, so each splitter node sank 0.13 nA more than its tap sourced.

## Cause

The k and e mirrors copied Io+/2 with a gain of 1.043 at ff_hot (2.429 nA out for 2.329 nA in). Their stacks of twelve 3.6 um / 0.13 um devices needed only 0.135 V of gate at 2.3 nA and 70 C, and the diode-connected cascode above them took another 50 mV, so the stack drain sat at 86 mV (2.9 UT), where a subthreshold device is not saturated. The output side's drain sat 19 mV higher. A gain error of the mirrors is a common mode of both splitter nodes, and at the new Qe it is comparable with x itself.

## Fix

The stacks are now twelve 1.2 um / 0.13 um devices under 0.15 um / 10 um cascodes. The narrower devices need more gate, and the stack drains sit near 0.14 V at ff_hot. An operating point of the block gave a mirror gain of 1.007 at ff_hot and 1.001 at tt. Stacks of 0.6 um reached 1.004 at ff_hot but stopped the env bench at ss_cold with a timestep too small, and longer devices (0.26 um or 0.5 um) lowered the threshold and made the gain worse. The matching area of each stack falls from 5.6 to 1.9 um2 (sigma Vt near 2.8 mV).
