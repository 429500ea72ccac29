# Core block bench: operating point at the ss crossings

## Failure

The core_ac block bench started Newton from no guess. At ss, 0 C, 1.32 V and at ss, 0 C, 1.08 V with bcs capacitors it landed in the state with no current in the core (iq_out near 0.1 pA), so it printed no CF, and its splitter headroom (6.96 and 5.74 UT) was that of the dead state.

## Cause

The closed b loop has a DC loop gain of 20, and plain Newton from no guess does not get through it at ss, 0 C (see "Resonator core: operating point without guesses"). Taking the guess from a settling transient was not enough on its own. With only the core's nodes guessed, the operating point failed even with 5000 iterations, because the lines of the mirror bank (vbp and the bank's own nodes) started from 0 V. ngspice then fell back to a transient operating point from zero and printed 1268 nA of output current and a negative headroom.

## Fix

- The bench starts a transient (now 8 ms, see below) from all sources at 0 V, ramps them in 20 us and precharges the capacitors for four clock periods from 40 us, as the channel benches do. The state at its end becomes the guess through the channel's settled-deck script.
- The mirror bank sits inside the guessed instance together with the core, so its lines are guessed too, and Newton has itl1 = 5000.
- The quiescent figures and CF are printed only when the operating point stays within 5 mV of the settled state on g2_p, so a fallback to the transient operating point prints nothing.

| run (`make block BENCH=core_ac`) | core | cf_hz | peak_gain_db | iq_out_na | splitter_headroom_ut |
|---|---|---|---|---|---|
| ss, 0 C, 1.32 V | schematic | 2009 | 7.75 | 3.63 | 25.8 |
| ss, 0 C, bcs capacitors | schematic | 2402 | 8.48 | 3.50 | 25.7 |
| ss, 0 C, bcs capacitors (`CORE=extracted`) | extracted | 2203 | 8.93 | 3.50 | 25.7 |
| ss, 0 C, 1.32 V (`CORE=extracted`, 8 ms pass) | extracted | 1865 | 8.10 | 3.63 | 25.8 |

In the live state the splitter nodes sit about 26 UT below vdda at ss, 0 C, far above the 6 UT kept at the fast corners. The 5.74 UT read before belonged to the dead state.

## Extracted core

On the extracted core at ss, 0 C, 1.32 V (`make block BENCH=core_ac CORNER=ss_cold_1v32 CORE=extracted`) the operating point failed from the state at the end of a 4 ms settling pass, although g2_p already sat at its live 1.018 V. ngspice fell back to the transient operating point, which ended 1010 mV away on g2_p, so the bench printed nothing. The channel configuration's abstol of 1e-14 and rshunt of 1e15 did not help. With an 8 ms pass Newton reached the live state (1865 Hz, 8.10 dB, 3.63 nA of output current), so the pass now runs 8 ms. The power-down current is printed only when it is positive, because the failed run had printed -2538 nA.

The schematic core at ss with bcs capacitors peaks 20.1% above 2 kHz. The CF row of the specification is judged on the extraction, whose wiring capacitance brings it to 2203 Hz.
