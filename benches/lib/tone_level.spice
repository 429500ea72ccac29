* TEST TONE
* Peak differential amplitudes 20 dB (tone_wake) and 6 dB (tone_select) below the smallest 1 dB
* compression point of the three corners. The dr bench with the next-stage loads found 34.94 mV at
* tt, 27.99 mV at ss_cold and 31.99 mV at ff_hot on the extracted core (signoff sim dr, one run a
* corner after the splitter wiring was shortened), so both follow ss_cold.
.param tone_wake = 2.80m
.param tone_select = 14.03m
* Benches with a CF pass replace this by the CF of their own ac analysis.
.param tone_hz = 2k
