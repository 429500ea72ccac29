# Model CF above the channel's

## Failure

The model bench at tt (`signoff sim signoff/channel.toml model --corner tt`, extracted core) gave
the model a CF of 2047 Hz and 8.16 dB of peak gain, against 1978 Hz and 7.80 dB for the channel's
ac: cf_err_pct = 3.50, inside the 5% of the specification but well above the model's own
discretisation (0.1% between steps of 0.1 and 0.5 us).

## Cause

The model is exact to its parameters: the measured open-loop responses of the two LPFs, composed
as Io/Iin = H2 (1 + b H1) / (1 + b H1 H2) without any fit, give 2049 Hz. The gap lies between the
open-loop block responses and the closed core, which re-closed through the same split taps gives
1983 Hz. Two parts were found, with runs of the block deck's circuit at tt:

- The extraction couples LPF1's output to LPF2's capacitor nodes outside the b taps: g1_p to g2_n
  carries 87.5 fF, g1_p to g2_p 11.4 fF and g1_n to g2_n 11.6 fF, and 15 smaller capacitors join
  other nets of the two LPFs. The open-loop response of LPF2 sees these paths driven by the input
  alone, so the composition cannot carry them. With every coupling capacitor between LPF1 and LPF2
  nets removed from the extraction, the closed core reads 2000 Hz and the composed open-loop
  responses 2020 Hz, so these capacitors account for 2.6 of the 3.6 points.
- With the loop open, LPF2 driven through the b tap copies (ac on the open g1 lines, b times a unit
  tap as the reference) answers 4.5% less between 1 and 3 kHz than driven through its input taps
  (0.170 against 0.178 at 2.5 kHz), and the same at 100 Hz within 0.2%. Whether this is the same
  coupling was not checked, and the last point of the gap was not traced.

## Fix

None yet, and no parameter is fitted to the channel. The way forward is to measure the open-loop
responses on the split core without its LPF1 to LPF2 coupling capacitors, and to carry those
capacitors, read from the extracted netlist, into the model as a coupling between the capacitor
nodes of the two LPFs. The g1_p to g2_n capacitor is also a layout matter: it is seven times its
mirror image g1_n to g2_p (0.96 fF), so the drawing couples the two halves unequally.
