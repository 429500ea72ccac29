# Envelope: operating point and block bench time steps

## Failure

- With the splitter devices built as eight 1 um / 8 um pMOS in series, the operating point of the envelope failed at ss_cold through Newton, gmin stepping, source stepping and ngspice's transient fallback ("trouble with node xenv.mqn_6").
- The env block bench stopped with a timestep too small when its ideal bias and controls switched within 1 us: at the wake edge at ss_cold and ff_hot, and at the power-down edge at ss_cold, for several of the sizings tried.

## Cause

The internal nodes of long series stacks of subthreshold devices carry currents of a few femtoamps at 0 C, which leaves the Newton matrix badly conditioned. The bench edges drive every bias line of the block at once from ideal sources.

## Fix

- The W/L 1/64, 1/32 and 1/16 devices are now two devices in series (0.5 um wide, 16 um, 8 um or 4 um long) instead of eight or four.
- The maximum cell keeps four-high 1 nU stacks. Eight-high stacks (for 4 UT of gate at ff_hot) converged at the five points below but stopped the power and startup benches, and dropping the Qe sink's cascode stopped the operating point at ss_cold.
- MFU ties the splitter's foot to vdda in power-down (see the note on the wake bench's starting point). Without it the operating point at ss, 0 C, 1.32 V failed.
- The env bench takes 20 us for the edges of its windows and controls, uses the node shunt of the channel benches (1 POhm) and trtol=1.
- The env_op block bench (bias bank and envelope, active, quiet input) runs the operating point with ngspice's transient fallback cut to 2 ps, then a 4 ms transient from it, and prints the summed change of eight nodes as op_error_mv. The bias bench does the same for vbp and vbn.

## Results

| Schematic | tt | ss_cold | ff_hot | ss, 0 C, 1.32 V | ff, 70 C, 1.08 V |
|---|---|---|---|---|---|
| env_op op_error_mv | 0.0025 | 0.0039 | 0.0052 | 0.0035 | 0.0041 |
| bias op_error_mv | 0.00007 | 0.0001 | 0.0002 | 0.00004 | 0.00002 |

The crossings were run by hand with the block bench and a corner file for each (process library, temperature and vdd), since `make block` knows only the three corners. Every point converged by Newton iteration, most of them after ngspice's dynamic gmin stepping, without source stepping, the transient fallback or a guess. Neither block has a loop with a zero-current state (every loop is fed from iref, vbp or vbn), so no start-up path was added.
