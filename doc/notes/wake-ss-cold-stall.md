# Wake bench: start from power-down, stall at ss_cold and heap aborts

## Bench

A channel wakes after a long sleep, so the wake bench starts from the steady power-down state with
the supplies up, not from the tail of a power-on ramp (that case belongs to the startup bench). One
run of the deck makes four passes:

- The CF pass holds the channel active with bench sources, settles it for 4 ms from power-on, and
  puts the tone at the peak of an ac sweep.
- The sleep pass is a copy of the deck run as an ngspice process of its own. It ramps the supplies
  from the all-zero operating point with en low, parks the clock, sleeps 20 ms and writes every node
  voltage (`wrnodev`).
- The no-tone run (its own process, tone 80 dB down) and the tone run each start in power-down
  (power_on = 0): vdda, vddd, the input common mode and the reference are at their final values from
  time 0, en is low, and the sequencer is in reset until 5 us and then idles in OFF. The operating
  point of each is computed in that state with every channel node held at the end state of the sleep
  pass (.ic lines written by settled_deck.py with --hold, without uic), and the nodes are released at
  time 0. Both runs use second-order Gear.
- The tone run stops at 150 us, before enable at 200 us, and writes every node voltage. The check
  fails if any node lies more than 10 mV outside the rails, and prints the lowest and highest node.

The figures are those of the specification's wake rows plus the checks behind them:

| Figure | Meaning |
|---|---|
| t_ready_us | ready after enable |
| t_env_ms | last time the envelope's rise over the no-tone record leaves 1 dB of its final value |
| env_rise_ratio | that rise over the no-tone pedestal, at least 1 for a working detector |
| pd_node_min_v, pd_node_max_v | lowest and highest node of the power-down state at 150 us |
| i_pd_ref_on_na | vdda current over the last 90 us before enable, with the reference on |
| iref_off_v | iref over the same window |

## Failure: power-down state outside the rails

- Started from the tail of a power-on ramp, the state at 150 us failed the 10 mV check at ss_cold.
  From a uic start the stack nodes of coch_ctl (mpbn_1 to mpbn_3) and coch_env (mrs_1 to mrs_3) sat
  down to -75.6 mV, and from the all-zero operating point mrs_2 still sat at -38 mV.
- Computing the operating point in power-down failed at ss_cold and at tt (extracted core). Newton
  (5000 iterations), gmin stepping and source stepping all failed, which cost 78 s of CPU at ss_cold,
  and ngspice's transient operating point (10 us from zero) left mrs_3 at -105 mV. The tone run from
  there still had mrs_3 at -43.1 mV at 150 us. The same happened with the sequencer replaced by 0 V
  sources, so the XSPICE part is not the cause.

## Cause

- While vddd is below about 0.3 V the kit buffers cannot hold pre_en and bias_en low, so both drift
  up to 0.16 V during the supply ramp and fall back at about 8 us. The falling gates of coch_env's
  replica stack (MRS1 to MRS4, gated by pre) and of coch_ctl's MPBN stack push their inner nodes
  below vss, and at 0 C leakage brings them back only over milliseconds. A start from zero with the
  supplies already up kicks the same nodes harder.
- In power-down at ss_cold many nodes sit between off devices and see less than 1 fA, comparable to
  the 1 POhm rshunt of the configuration. Newton does not converge on them. coch_env alone in
  power-down failed the same way, converged at once with rshunt at 1 GOhm and needed gmin stepping at
  1 TOhm. It also failed from guesses taken from transients of 10 ms and 1 s, so a better guess does
  not help, and ngspice's transient operating point run for 10 s on that block stopped with a
  timestep too small.

## Fix

- The sleep pass gives the state, and the operating point of both sequenced runs holds every channel
  node at it. The clock drives nothing analog and the sequencer idles in OFF, so parking the clock in
  the sleep pass lets its steps grow to milliseconds. It costs about 11 s of CPU at ss_cold.
- After 20 ms at ss_cold the kicked nodes have recovered (mrs_3 at 9.56 mV, mpbn_3 at 9.13 mV, both
  above vss). A longer sleep run at ss_cold, outside the bench, gave mrs_3 at 10.06 mV and no node
  outside the rails after 2 s (lowest -10 nV, highest 1.0803 V at coch_gm's nq). The mirror and
  splitter nodes that the power-down ties hold at vdda are still rising at 20 ms (LPF1's km at 0.25 V,
  1.06 V after 2 s), because they too see sub-femtoamp currents. Those 2 s cost 8.5 min of CPU, so
  the bench stops at 20 ms.
- At ss_cold the state at 150 us matched the sleep state within 1.6 mV (coch_env's k_p, one of the
  nodes still rising), so releasing the held nodes at time 0 kicks nothing.

## Stall at ss_cold and heap aborts

- An earlier form took the no-tone level from a second channel in the same transient. At ss_cold it
  stopped with "timestep too small ... trouble with node vdda_quiet#branch", at 61.07 us on the
  schematic core and 259.5 us on the extracted core. Each channel alone ran through. The no-tone
  record now comes from its own ngspice process, and a stall there leaves the record short, so the
  figures fail.
- Runs with the sequencer loaded aborted at random ("free(): invalid pointer", "corrupted size vs.
  prev_size") with first-order Gear. When the dac_bridge allocates its analog state, ngspice grows
  only maxord + 2 of its four state vectors, and the first step copies past the end of the short one
  (valgrind showed invalid writes up to 40 bytes past a 124,848-byte block with maxord=1, none with
  maxord=2). Every run with the sequencer loaded switches to `option maxord=2` after its deck is
  sourced.

## Results

One run each of `signoff sim signoff/channel.toml wake --corner C --out build/signoff/w3_wake_C`
(extracted core, the other blocks on schematic). CPU time is for the whole run (CF pass, ac, sleep,
no-tone process, tone run) on a shared host.

| corner | t_ready | t_env | rise / pedestal | power-down nodes, lowest and highest | i_pd_ref_on | CPU |
|---|---|---|---|---|---|---|
| tt | 227.3 us | 2.27 ms | 2.25 | 0 to 1.200 V (rails), 0.9 nV to 1.200 V inside the channel | 0.588 nA | 382 s |
| ss_cold | 227.3 us | 2.76 ms | 2.72 | -11 nV (coch_env mb_2) to 1.080 V (rail) | 0.114 nA | 401 s |
| ff_hot | 227.3 us | 2.04 ms | 1.79 | 0 to 1.320 V (rails), 24 nV to 1.320 V inside the channel | 5.48 nA | 355 s |

At ff_hot LPF1's vq line now rests at vdda (1.31999 V), where the tail of the power-on ramp had left
it 42 mV above. The operating point in power-down without held nodes was tried at tt and ss_cold
only.

No run was made at the crossings.
