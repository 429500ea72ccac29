* TEST TONE
* Peak differential amplitudes 20 dB (tone_wake) and 6 dB (tone_select) below the smallest 1 dB
* compression point of the three corners. The dr bench with the next-stage loads found 37.16 mV at
* tt, 28.09 mV at ss_cold and 33.41 mV at ff_hot (schematic core, clean-clone runs of .ci/run), so
* both follow ss_cold.
.param tone_wake = 2.81m
.param tone_select = 14.04m
* Benches with a CF pass replace this by the CF of their own ac analysis.
.param tone_hz = 2k
