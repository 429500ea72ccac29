# Core layout: finger width of the drawn devices

## Failure

The first drawing of the core passed LVS, but its extracted netlist sat in a different state from the schematic: at tt the output copies of LPF2 carried 10.2 nA at rest against 4.0 nA on the schematic, and the core bench read a CF of 1683 Hz against 1892 Hz with every extracted capacitor removed (`signoff sim signoff/core.toml core_ac`, schematic and extracted).

## Cause

LVS compares the total width of parallel devices, not their finger count, and the first drawing folded multi-finger devices into a few wide strips. LPF2's Iq sink, sixteen levels of eight 1.2 um fingers, was drawn as one 9.6 um strip. Short sg13_lv nMOS change threshold strongly with finger width between 0.15 and a few um, so the sink carried 2.5 times its current.

## Fix

The layout keeps the finger width of the schematic for every device. A series stack of multi-finger devices is drawn as parallel rows of the finger width under common gates, with each inner diffusion strapped in Metal1 across the rows, which keeps the schematic's topology; long multi-finger devices are drawn as blocks of rows. Only devices whose fingers are all equal and parallel are merged by LVS, and the count of fingers is checked by reading the extracted netlist.
