# Compression tones: reference read before it settled

## Failure

The dr bench read its gains over the last four periods of eight 3 ms tone runs. Read over the
last two periods instead, the same records moved the 1 dB compression point from 34.97 to
34.11 mV at tt and from 32.06 to 31.05 mV at ff_hot (dr bench before this change, one run a
corner), so the figure depended on the window by 0.2 to 0.3 dB. A first run of the search below
with 3 ms tones at ss_cold read 28.36 mV over four periods and 25.43 mV over two, 0.95 dB apart.

## Cause

Every tone starts from rest, and the 2 mV reference, which sets the gain that the others are
compared with, rises with the resonator's own tau of 348 us. Over the last four periods its gain
read 0.070 dB (tt) and 0.023 dB (ff_hot) below its gain over the last two, against 0.027 to 0.037
dB below and 0.003 to 0.005 dB above for the tones of 24 to 40 mV. The loss near the 1 dB point
was therefore read short by about 0.03 dB, and because the loss grows nearly in proportion to the
amplitude (0.26 dB at 8 mV and 0.93 dB at 32 mV at tt), the 1 dB point moved up by about 3%. At
ss_cold the CF is lower and the reference settles more slowly: in its 3 ms run the gain of the
second-last period was still 0.044 dB below that of the last, against 0.007 to 0.009 dB for the
tones of 22 and 30 mV.

The tt records of the eight 3 ms tones, cut short, show how each gain over its last two periods
approaches its value at 3 ms:

| Run length | Reference (2 mV) | Tones of 24 to 40 mV |
|---|---|---|
| 2.0 ms | -0.132 dB | -0.049 to -0.063 dB |
| 2.5 ms | -0.024 dB | -0.006 to -0.013 dB |
| 2.8 ms | -0.004 dB | +0.002 to +0.004 dB |

## Fix

Each gain is read over the last two periods. The reference ran 4 ms, so that it had settled at
ss_cold too, and every later tone 3 ms (both since replaced, see below). Instead of a fixed ladder of eight levels, the search in
benches/lib/compression.spice places each tone from the loss of the one before until two of them
bracket the 1 dB point, and the figure interpolates between those two as a power law of the loss.
A bracket that reaches down to the reference fails, because it is too coarse.

## Integration method

The tone runs first kept the deck's first-order Gear with steps of 2 us. In a run at tt with the dr
bench's settled state, that method read the 2 mV tone's gain 0.51 dB below the ac gain at the same
frequency, and second-order Gear 0.07 dB below it. That damping was taken to cancel in the ratio of
the gains, but it does not: it lowers the swing inside the resonator, which sets the compression,
and the 2 mV reference was itself compressed at ss_cold. The tones now run 4.5 ms each in
second-order Gear at 1 us steps, and the loss is taken against the ac gain at CF instead of a
reference tone (see the note on the channel's dynamic range).
