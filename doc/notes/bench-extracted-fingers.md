# Benches: the extracted core finger by finger

## Failure

With the core's layout key set in the channel configuration, every transient bench ran 5 to 10
times longer than on the schematic (pd at ff_hot timed out at 30 minutes), and the channel's run no
longer fitted in CI's time.

## Cause

Magic writes each gate finger as its own transistor. The drawn core has 1169 MOS fingers where the
schematic has about 220 multi-finger devices, and ngspice evaluates the PSP model once per
instance, so the transistor count, not the 1380 wiring capacitors, set the time.

## Fix

`make extract` takes Magic's netlist from `signoff extract` and merges the fingers that share every
terminal, model, width and length into one device with the summed width, ng fingers and summed
junction areas (layout/merge_fingers.py). The kit's mismatch then draws once for the whole
transistor with its total area, as it does for the schematic's devices, and every wiring capacitor
stays. The channel configuration signs off on that netlist through the `extracted` key of its core
cell, so LVS still compares it with the schematic. The core has 320 transistors after the merge.
The tone bench at tt took 341 s on the merged extraction and 289 s on the schematic, and read
45.2 dB against 46.2 dB (`signoff sim signoff/channel.toml tone --corner tt`); the ac bench read
1985 Hz and 8.07 dB, against 1982 Hz and 8.08 dB on Magic's unmerged netlist.
