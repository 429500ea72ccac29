* TEST TONE
* Peak differential amplitudes. The wake, power and power-down benches set tone_wake 20 dB below the
* 1 dB compression point that each finds at its own corner, so a deck that leaves it at zero has no
* tone and its figures fail. tone_select lies 6 dB below the smallest compression point of the
* three corners, 27.99 mV at ss_cold, which the dr bench read with the next-stage loads on the
* extracted core over the last four periods of each tone (one run a corner after the splitter
* wiring was shortened). Read over the last two periods, where the tone has settled, the same bench
* now finds 24.97 mV at ss_cold, so the selectivity tone lies 5.0 dB below it there.
.param tone_wake = 0
.param tone_select = 14.03m
* Benches with a CF pass replace this by the CF of their own ac analysis.
.param tone_hz = 2k
