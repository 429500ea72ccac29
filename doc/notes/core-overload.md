# Channel: recovery of the envelope after an overload tone

## Run

`make overload` drives the channel with a tone at its CF, 300 mV peak differential (10 to 14 times
the 1 dB compression point of 21 to 31 mV that the dr bench reads), for the whole number of periods
nearest to 5 ms, then leaves it silent for another 5.3 ms. The core is extracted, with the 10.7 pF capacitor on LPF2's vq
that was later withdrawn (see the note on the splitter swing), so the figures below must be taken
again on the core as drawn now. The splitter nodes of the transconductor, both LPFs and the
envelope are saved with LPF1's and LPF2's vq at steps of at most 0.5 us. A second pass of the same deck without the tone gives the resting ienv at every time.

| Corner | CF of the tone | Fastest swing | Node | ienv at rest | ienv at the end of the tone | Back within 1 dB |
|---|---|---|---|---|---|---|
| ff_hot | 2188 Hz | 2.21 kHz | s1_n | 0.335 nA | 26.6 nA | 3.45 ms |
| ss_cold | 1820 Hz | 3.64 kHz | LPF1's vq | 0.190 nA | 9.7 nA | 3.89 ms |

The fastest swing counts turns of 10 mV or more over eight successive half periods. No splitter
node swings faster than twice the tone. At ss_cold LPF1's vq moves between 0.168 and 0.190 V at
twice the tone frequency, the rectified common mode of its splitter nodes, and settles with them.
LPF2's vq stays within 0.917 to 0.919 V at ff_hot and 0.177 to 0.184 V at ss_cold. The whole run
took 5.1 minutes with both corners side by side.

## Failure

ienv takes 3.45 ms at ff_hot and 3.89 ms at ss_cold to return within 1 dB of its resting value,
against the 3 ms asked for.

## Cause

The envelope's smoother sets the recovery. At the end of the tone ienv stands 50 to 80 times above
its pedestal. At ff_hot its excess over the quiet run falls by a factor of 4.6 from 0.5 to 1.5 ms
after the tone and then by a factor of 11 a millisecond (0.38 of the pedestal at 3.0 ms, 0.11 at
3.5 ms), a time constant of 0.42 ms, close to the smoother's corner near 300 Hz. Reaching 1 dB,
an excess of 0.12 of the pedestal, takes about six and a half such time constants from that height.
No splitter swings during the recovery.

## Fix

None yet. Two remedies were considered and not tried: a faster smoother, which raises the ripple
of ienv under a tone, and a limit on the smoother's current at a few times its pedestal.

## Bench

The first version of the deck started the tone from the operating point after a settling pass of
4 ms. At ss_cold Newton did not reach the live state from that pass, so the settling pass lasts 8
ms, as in the ac bench. At ff_hot, ienv then rose from 0.01 nA at the operating point towards its
pedestal during the run, which is why the resting value now comes from the quiet pass rather than
from the record before the tone.
