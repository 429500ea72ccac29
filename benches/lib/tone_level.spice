* TEST TONE
* Peak differential amplitudes. The wake, power and power-down benches set tone_wake 20 dB below the
* 1 dB compression point that each finds at its own corner, so a deck that leaves it at zero has no
* tone and its figures fail. tone_select was set 6 dB below the smallest compression point of the
* three corners, 27.99 mV at ss_cold, as the dr bench then read it. With its tones in second-order
* Gear against the ac gain at CF the dr bench now finds 21.1 mV at ss_cold, so the selectivity tone
* lies 3.5 dB below it there.
.param tone_wake = 0
.param tone_select = 14.03m
* Benches with a CF pass replace this by the CF of their own ac analysis.
.param tone_hz = 2k
