# Core layout: CF after extraction

## Failure

With the core drawn on 29.9 um capacitor units, the channel's ac bench read 1780 Hz at tt and 1957 Hz at ff_hot on the extracted core (`signoff sim signoff/channel.toml ac`), and ss_cold sat near the 1600 Hz limit. The schematic read 1920, 1755 and 2094 Hz at tt, ss_cold and ff_hot.

## Cause

The extracted wiring adds 100 to 400 fF to the capacitor nodes and to the splitter and mirror nodes of each LPF, which run at 0.5 to 4 nA. Drawing every spine near its own net's terminals instead of at the block's edge did not move CF, so the load is mostly that of the devices' own wiring and the crossing tracks, not the length of the spines.

## Fix

CF is centred on the extracted core by the capacitor, as the plan does for the schematic: each unit is 28.1 um square (1.18 pF) instead of 29.9 um, in the schematic leaves and in the layout. The extracted core bench then reads 1979 Hz at tt (`signoff sim signoff/core.toml core_ac --corner tt`), and the channel's ac 1819 Hz at ss_cold.
