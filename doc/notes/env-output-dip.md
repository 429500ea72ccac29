# Envelope output pulled negative at the bias_en edge

## Failure

In the wake bench ienv dipped to -0.2 nA when bias_en rose, so the next stage saw a current of the wrong sign during precharge.

## Cause

At the bias_en edge the clamp on the smoother capacitor node c lets go and the precharge switch ties c to its replica, so c falls by several hundred millivolts within microseconds. That edge couples through the gate-drain capacitance of the output copy MOUT into ienv.

## Fix

MOUT now reaches ienv through MOE, a 0.15 um / 0.5 um pMOS whose gate is pre. It is off for the whole of PRECHARGE and turns on in SETTLE, when the bias has settled and c has reached its replica. Its own gate edge at the end of precharge moves well under 1 fC into ienv. In power-down MOE is on, but MOUT is off with c clamped to vdda.

## Results

In the wake bench at tt (schematic) ienv is zero through PRECHARGE. At the bias_en edge it swings by up to 7 nA for well under a microsecond, a negative charge of 0.012 fC, and when MOE turns on at the end of precharge the charge of its source node (5.5 fC) enters the load within nanoseconds, with 0.046 fC of negative overshoot. Over the whole run ienv spends under 5 ns below -10 pA.
