* TEST TONE
* Peak differential amplitudes 20 dB (tone_wake) and 6 dB (tone_select) below the smallest 1 dB
* compression point of the three corners. The dr bench with the next-stage loads found 39.6 mV at
* tt, 42.5 mV at ss_cold and 22.8 mV at ff_hot (schematic, signoff sim signoff/channel.toml dr
* --corner CORNER), so both follow ff_hot.
.param tone_wake = 2.28m
.param tone_select = 11.42m
* Benches with a CF pass replace this by the CF of their own ac analysis.
.param tone_hz = 2k
