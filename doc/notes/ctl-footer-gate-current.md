# Control drivers: gate current of the footers on act

## Failure

While active at ff_hot the control block drew 15.4 nA in the channel against 1.8 nA at tt. The ctl block bench, which loaded its outputs with 50 fF only, printed 0.64 nA at ff_hot, so the block's own devices were not the cause.

## Cause

An operating point of the whole channel at ff_hot, with a 0 V source in series with each block's act pin, put 13.7 nA into the core's act pin and 1.05 nA into the envelope's. act holds the gates of the power-down footers at the full supply while the channel runs, and the thin gate oxide of sg13_lv_nmos passes about 2 nA per um2 at 1.32 V and 70 C. The core has 52 footers of W = 1 um and L = 0.13 um (four in each half, four in LPF1's splitter and 32 in LPF2's, which is multiplied by eight), and the envelope had four. Their gate current reaches vdda through MAP, so it shows as control current. Stacking the drivers' own pull-downs does not touch it; the drivers account for 0.59 nA of the total.

## Fix

- The envelope's foot switch MFE1 to MFE4 is now W = 0.15 um, which cuts its share from 1.05 nA to about 0.16 nA. It carries a few nanoamps, so the narrower devices add microvolts at the foot.
- The ctl block bench now loads act with the same gates (52 of W = 1 um and 4 of W = 0.15 um) and prints 14.4 nA at ff_hot and 1.65 nA at tt as active_na.
- The core's footers are now W = 0.15 um too (four in each half and in LPF1's splitter, four of W = 0.3 um in LPF2's splitter). The ctl block bench loads act with 28 footers of W = 0.15 um for the core and prints active_na 0.93 nA at ff_hot and 0.15 nA at tt (`make block BENCH=ctl CORNER=ff_hot`, schematic).
