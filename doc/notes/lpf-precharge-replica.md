# Half-LPF: precharge replica level

## Failure

In a channel run at tt every LPF capacitor sat at 0.907 V at the end of precharge, against 0.963 to 0.966 V at rest. The output currents started 6 times too high and took 2 ms to come down, and each replica drew about 300 nA instead of 40 nA.

## Cause

The replica pMOS was drawn as w=80u ng=8 (10 um fingers) and its sink as four 24 um wide devices in series, while the units are 1 um and 0.3 um wide. Subthreshold current per square does not carry over across such a change of finger width.

## Fix

- The replica diode M11 is 80 fingers of the translinear unit of its LPF (wt, lt from coch_lpf), so it copies the tap that reads g.
- The sink stack M13 is 80 fingers of 0.3 um in each of its four levels.
- M14 (0.15u/0.5u, gated by pre) holds r at vdda outside precharge. Without it the idle diode carries only leakage, and the plain operating point did not converge at ss_cold.
- The replica switch M12 is 0.15 um wide, because with r held at vdda the wide sink stack leaked 0.7 nA per half through a 1 um switch at ff_hot.

The lpf_step bench holds precharge for 200 us and prints the capacitor level at release minus the resting level (precharge_mv). It reads 0.54 mV at tt, -0.11 mV at ss_cold and -0.01 mV at ff_hot on the LPF1 fingers, and 0.37 mV at tt with units=8 on pU fingers.

In power-down at ff_hot the core_ac bench reads 3.64 nA, above the 3.5 nA share. Most of the rise is the path from vdda through M14, M12 and the wide sink stack, and it is not yet closed.

## Replica sink on its own line

With the core drawn, every finger is a device of its own in the extracted netlist, and the 80 fingers of the four-high sink made 1280 of the core's 2333 devices. The extracted core bench took 171 s against 22 s on the schematic. Wider sink fingers on vbn do not serve: a four-high stack of eight 1.6 um fingers carries 0.72 of 80 nU at tt, 1.12 at ss and 0.51 at ff, so the precharge level would move with process.

The sink now copies a line of its own geometry. While pre is high, ten pU (5 nA) feed a diode of one 1.2 um finger in each of four levels, and each half's sink is the same stack in eight fingers, so it draws 40 nA by construction. The line is off outside precharge, and vbn no longer enters the core. The replica diode keeps its 80 unit fingers, because its voltage sets the level. The extracted core has 1183 devices.

| `make block BENCH=lpf_step CORNER=...`, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| precharge_mv, 80 nU on vbn | -0.44 | | 1.69 |
| precharge_mv, replica line | -2.89 | -1.20 | -1.66 |
