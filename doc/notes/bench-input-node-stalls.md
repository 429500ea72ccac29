# Benches: stalls on the input node after the core repairs

## Failure

In a clean-clone run after the core repairs (schematic core), transients stopped with "timestep too
small ... trouble with node inp": the dr bench within its tone sweep at tt and ff_hot, start-up at
ff_hot, and 8 of the 30 offset samples at ss_cold during precharge. The power, wake and pd benches,
whose sequenced runs then started from an operating point in power-down, fell back to a transient
operating point that crashed ngspice ("corrupted size vs. prev_size") with the sequencer loaded.

## Cause

Not found in full. The stalls sit at edges and in stiff stretches of the run, where second-order
Gear took steps down to 1e-18 s, and the replica line left its diode node resting on leakage alone
while precharge was off. The crash comes from the transient fallback of the operating point with
the d_cosim library loaded.

## Fix

- The replica line ties its diode node to vss outside precharge.
- The dr tone sweep, the offset bench and the sequenced runs use first-order Gear, which damps a
  2 kHz tone by well under 1% at these steps; start-up already did.
- The sequenced runs of power, wake and pd start with uic from every node at 0 V under the supply
  ramp, so no operating point is computed with the sequencer loaded. The wake bench checks the
  power-down state on the last point of a 150 us run before enable.
- The offset bench has bias and precharge on in its operating point and releases precharge after
  four periods, as in the first cut.

| rerun after the fix (`signoff sim signoff/channel.toml BENCH --corner C`, schematic core) | result |
|---|---|
| dr, tt | 58.18 dB |
| startup, ff_hot | 9.55 ms |
| power, tt | 215.4 nW |
| pd, ff_hot | 4.87 nA |
| wake, tt | 227 us, 2.31 ms, rise 1.72 times the pedestal |
| offset, ss_cold, 6 samples | all ran, sigma 4.6% |

## Wake deck

Running the tone and the no-tone transients (and the power-down record) one after another in one
ngspice run with the sequencer loaded aborted ngspice with a heap error ("free(): invalid pointer",
"corrupted size vs. prev_size") at the second or third transient in about half the runs, also when
each transient had its own freshly loaded circuit. The deck now runs one transient: a second channel
on the same controls, on its own supply and reference branch, gives the no-tone level, and the run
stops at 150 us to write the power-down state with wrnodev. In that form the run at ss_cold stops
with a timestep too small on the second channel's supply at the clock edge at 61 us, so both wake
rows stand in signoff/pending. The heap aborts were later traced to first-order Gear with the
sequencer's dac_bridge loaded, and the no-tone level now comes from a process of its own (see the
note on the wake bench's stall at ss_cold).
