# Benches: operating point of the channel

## Failure

- The dr bench printed no CF at ss_cold ("the response peaks at the edge of the sweep"). Its
  operating point had failed through gmin and source stepping, and ngspice's transient fallback
  left the bias lines off (vbp 0.97 V at 1.08 V).
- After the envelope gained its splitter, the ac bench failed the same way at tt and ss_cold.
- Guesses fitted through the three corners as a quadratic in vdd then sent ss at 0 C and 1.2 to
  1.32 V to ff_hot's state, and the ac bench landed in a dead state there. The benches that start
  in power-down reached their first point only through the transient fallback.

## Cause

The channel has several self-biased translinear references (the common-mode references of the
splitters) whose zero-current state traps Newton from a cold guess. A plain `op` after a
transient does not start from the transient's last point either: with the channel settled at
4 ms at tt, the following `op` failed through gmin and source stepping as from cold.

## Fix

Every bench now finds its own guess in the same run, and no guess is committed.

- With power_on = 1 the supplies and the input common mode start at 0 V and ramp in 20 us, the
  reference comes on at 30 us and the bias at 40 us, so the first point of a transient is the
  trivial all-zero one. The operating point always takes the sources' dc values.
- Where a bench needs an operating point of the active channel (ac, dr, step, startup, and the
  CF pass of the sequenced benches), a transient runs from power-on through four clock periods of
  precharge to 4 ms. `wrnodev` writes its last point, benches/lib/settled_deck.py copies the
  running deck without its control section, with those node voltages as .nodeset lines and any
  parameter overrides, and the control section `source`s the copy for the small-signal analyses.
- The pass must reach rest. With 1.5 ms the dr bench's operating point at ss_cold failed through
  gmin and source stepping again, because off stack nodes in coch_ctl and the envelope (mpbn,
  mrs) were still climbing from -19 mV after the enable edge and xenv.rep sat at 0.979 V against
  1.000 V. From the state at 3 ms Newton converged at once (vbp 0.777 V, 3.58 nA per output).
- Only nodes inside xdut get guesses. With guesses on the bench's own nodes too, the dr bench's
  operating point went to vbp = -0.10 V at tt.

With this the ac bench (`signoff sim signoff/channel.toml ac`, schematic) lands in the live state
everywhere it was run:

| Corner | CF (Hz) | Peak over DC (dB) |
|---|---|---|
| tt | 2056 | 8.86 |
| ss_cold | 1831 | 8.52 |
| ff_hot | 2236 | 8.99 |
| ss_cold at 1.32 V | 1854 | 8.62 |
| ff_hot at 1.08 V | 2149 | 8.47 |
| tt at 1.08, 1.14, 1.26, 1.32 V | 2034, 2045, 2064, 2072 | 8.80, 8.83, 8.93, 8.97 |

The price is the settling pass, about 35 s of CPU in each bench that has one.
