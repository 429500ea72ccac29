# Resonator core: sink line leakage and cascode

## Failure

The local sink line of each LPF (a pU into a long nMOS diode over an nU) lost part of its current at ff_hot: in the lpf_step bench the line pU carried 0.582 nA and its diode 0.524 nA, and the sinks copied the diode. The copies then sat 2% above the diode, with their stack drains 3.5 mV higher.

## Cause

- The power-down pull-down on the line (two short nMOS of 0.15 um by 0.13 um in series, gate on act_b) leaked 63 pA at ff_hot with its drain at 0.14 V. Four in series still leaked 31 pA.
- The long diode-connected cascode (0.3u/10u) runs at about 1 UT of gate voltage at 0.5 nA at ff_hot, so it sits in triode while the copies' cascodes are saturated, and the drains of the stacks differ.

## Fix

- The pull-down is removed. The diode alone takes the line down to the leakage of the pU when vbp is at vdda.
- Each copy repeats the line's pair of cascodes: an upper short pair gated by the line's top node, which holds the lower cascode's drain at the line's diode voltage, and the long lower cascode, so the long device is copied in the same state rather than biased.
- The line now sets only the Iq sink, and its diode and sinks are 16-device stacks of 1.2u/0.13u for matching.
