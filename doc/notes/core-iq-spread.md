# Resonator core: spread of the quiescent output current

## Failure

Over the 30 fixed-seed samples of the offset bench at ss_cold, the geometric mean of iout_p and iout_n ran from 1.43 to 24.0 nA (0.40 to 6.7 times the nominal), a sigma of 0.55 in its natural logarithm. The offset figure divided each sample by its own current, which hid the spread: 15.1% that way against 17.9% against the nominal Iq.

## Cause

Iq at the outputs was set through short nMOS stacks of 0.3 um by 0.13 um: the level-shift sink of each half (which set each half's gain against its pU push) and the Iq sinks. Such a stack has about 10 mV of threshold sigma, near 0.3 in the logarithm of its current at 0 C.

## Fix

- The level-shift sinks are gone (see the note on splitter headroom). The gain of a half is now the ratio of two pU (the follower feed and the push) and of two pMOS fingers of 0.5u/4u (the follower and the pull).
- The Iq sinks and their line diode are 16 devices of 1.2 um by 0.13 um in series, the W/L of an nU at 16 times its area, and the LPF2 sink is 8 of them in fingers.
- offset_pct is taken against the design Iq, 0.4 Iref at the run's temperature (3.64 nA at 0 C), and the bench also prints iq_ratio (the geometric mean over the design Iq) and iq_log, its natural logarithm. The project row iq_spread holds the sigma of iq_log at 0.15.

| run (schematic, ss_cold, 30 samples, `signoff sim signoff/channel.toml offset --corner ss_cold --samples 30`) | sigma | range |
|---|---|---|
| offset_pct | 9.60% | -21.7 to 24.1% |
| iq_log | 0.132 | -0.248 to 0.305 |
| iq_ratio | 0.136 | 0.780 to 1.357 |

## On the extracted core

With the channel on the extracted core, the same 30 samples read 0.203 for iq_log in one run and
0.143 in the next (`signoff sim signoff/channel.toml offset --corner ss_cold`), with the device
sizes unchanged and only the draws moved by the order of the extracted devices, so the row sat at
its limit. A sensitivity run at ss_cold (each core device's threshold moved by its own mismatch
sigma, one at a time, operating point after precharge, about a third of the 322 devices covered)
put most of the spread in LPF2's Iq line: its one-finger diode stack (16 devices of 1.2 um, about
0.024 each in ln Iq), its 1u/8u pU source (0.027), and then the k and s mirror stacks of LPF2's
halves (0.012 per device). The line is now a copy of LPF2's sink, eight fingers fed by eight pU,
which costs 3.5 nA more at tt (active power 221 nW against 213 nW on the first drawing).

| run (extracted, ss_cold, 30 samples) | offset_pct sigma | iq_log sigma |
|---|---|---|
| one-finger line, first drawing | 10.6% | 0.203 |
| one-finger line, splitter wiring redrawn | 8.97% | 0.143 |
| eight-finger line | 9.40% | 0.103 (-0.215 to 0.177) |
