# Core layout: early compression from the splitter wiring

## Failure

With the channel simulating the extracted core, the dr bench read 54.9 dB at ff_hot (compression at
26.0 mV, input noise 33.1 uV), 55.6 dB at ss_cold (24.0 mV) and 56.8 dB at tt (30.0 mV), against
33.4, 29.6 and 37.2 mV on the schematic. The peak gain over DC rose from 7.7 to 8.1 dB at tt.

## Cause

The extraction put 134 and 90 fF of wiring on s2_p and s2_n and about 50 fF on each s1 node. The
splitter nodes delay the b loop (see the note on the splitter node), so the loop peaks more at rest
and loses that peaking as the signal grows. With every wiring capacitor on the four s nets removed
from the extracted netlist, the same bench read 36.9 mV and 57.6 dB at ff_hot, so these nets alone
set the loss. Most of it was Metal3 track: s2_p ran 194 um along a drain channel between s2_n and
vdda, because the b taps were spread over four blocks across the tap row, and the devices on s sat at
both ends of each half.

## Fix

The layout was rearranged around the s nets (rows, half order, b taps in two blocks with the s taps
in the middle, a free track beside every s track), which leaves 24 to 52 fF on each s node. The dr
bench on the new extraction read 56.7 dB at ss_cold (compression 28.0 mV).
