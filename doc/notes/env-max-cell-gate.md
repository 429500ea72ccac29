# Envelope maximum cell below 4 UT

## Failure

The env block bench (schematic) read the gate of the maximum cell's input devices M1P and M1N (node com) at 2.97 UT at ff_hot and 2.92 UT at ff, 70 C, 1.08 V, below the 4 UT kept for translinear devices. Every other translinear device of the envelope kept 4.59 UT or more there.

## Cause

M1P and M1N were 1 nU stacks (four 0.3 um by 0.13 um devices in series) carrying the larger half of the rebuilt pair, Qe^0.5 = Iu/4 at rest. An nU keeps about 4.5 UT at Iu at ff_hot, and a quarter of that current takes ln 4 = 1.4 UT off its gate.

## Fix tried and withdrawn

M1P and M1N are now 16 devices of 0.3 um by 0.13 um in series, a quarter nU, so they keep the nU's gate voltage at a quarter of its current. M3 copies twice the larger half at the same gate and is the same stack in two fingers (0.6 um, ng = 2). A stack of eight 0.15 um devices, also a quarter nU on paper, read only 3.56 UT at ff_hot because narrow devices conduct more than their width suggests.

| Gate of M1 over UT (env block bench, schematic) | former cell | re-sized cell |
|---|---|---|
| tt | | 10.29 |
| ss_cold | | 16.10 |
| ff_hot | 2.97 | 5.02 |
| ff, 70 C, 1.08 V | 2.92 | 4.97 |
| ff, 70 C, wcs capacitors | | 5.02 |

The smallest translinear gate of the envelope is then 4.57 UT (the smoother's diode MDB at ff, 70 C, 1.08 V). The envelope's own figures hardly move in the env block bench: at ff_hot the rise over the pedestal at the 1 nA tone goes from 1.20 to 1.19 and the rise time stays at 0.61 ms (second-order Gear in both runs).

Channel benches (`signoff sim signoff/channel.toml BENCH --corner CORNER`, core extracted, the other blocks on schematic). The former cell was run from a copy of the tree before the change.

| Figure | former cell | re-sized cell |
|---|---|---|
| wake, tt: t_env | 2.26 ms | 2.48 ms |
| wake, tt: rise over the no-tone pedestal | 2.12 | 2.14 |
| wake, tt: no-tone pedestal | 0.251 nA | 0.239 nA |
| wake, tt: t_ready | 227 us | 227 us |
| pd, ff_hot: power-down current | | 4.73 nA |
| power, tt: active power | | 213 nW |

The re-sized cell settles 0.23 ms later at tt. The larger gates on com are the likely cause, because com moves at every handover between the halves, but this was not isolated.

## Withdrawn

In the first clean-clone run of .ci/run with this cell, on the extracted core, five channel runs
failed numerically where the same benches with the four-high cell had run through: step at tt (the
operating point failed with NaN on the inputs), wake at tt and dr at ss_cold (the settling pass
ended in the state with no current in the core), wake at ss_cold (timestep too small on inp at
275 us) and one of 30 offset samples (operating point failed). The cell went back to four-high
stacks, and the gate of 2.9 UT at ff, 70 C stands in signoff/pending as the crossings item.

## Twelve-high cell, tried and withdrawn

M1P and M1N are now 12 devices of 0.3 um by 0.13 um in series, a third of an nU, and M3 is the same
stack in two fingers. Longer gates in a four-high stack were tried first in the env block bench at
ff_hot and lost far more gate than they gained, because the threshold falls with length: 0.26 um
gates left 0.31 UT on the gate of the maximum cell and 0.39 um gates 0.11 UT.

| Env block bench, schematic (`make block BENCH=env CORNER=...`) | smallest translinear gate | rise over pedestal at 1 nA | rise time |
|---|---|---|---|
| ff_hot | 4.59 UT | 1.19 | 0.61 ms |
| ff, 70 C, 1.08 V | 4.54 UT | 1.20 | 0.61 ms |
| ff, 70 C, wcs capacitors | 4.59 UT | 1.17 | 0.83 ms |

The smallest gate there is again the smoother's diode MDB or the cell itself, both above 4 UT.

The four channel runs that had failed numerically with the sixteen-high cell ran through with the
twelve-high one (`signoff sim signoff/channel.toml BENCH --corner C`, core extracted): step at tt
(ring ratio 0.258), wake at tt (t_env 2.50 ms, rise 2.27 times the pedestal of 0.240 nA), wake at
ss_cold (t_env 2.76 ms, rise 2.72 times) and dr at ss_cold (56.73 dB). Why the sixteen-high stacks
failed was not found; they carry four more internal nodes each at a few picoamps.
The offset run at ss_cold with 30 samples ran through as well (offset sigma 9.40%, sigma of
ln(Iq / design Iq) 0.103, `signoff sim signoff/channel.toml offset --corner ss_cold`).

In the next clean-clone run of .ci/run with the twelve-high cell (core extracted), every channel run
gave its figure except the ac bench at ss_cold: after its 8 ms settling pass, Newton failed from the
settled state (gmin and source stepping both failed) and ngspice's transient fallback left the core
in the state with no current, so the response peaked at the edge of the sweep. With the four-high
cell the same bench converges directly. The sixteen- and twelve-high cells both add sub-nanoamp
internal nodes that the settled guesses do not hold, and the cell went back to four-high stacks.
The gate of 2.9 UT at ff, 70 C stands in signoff/pending as the crossings item, after two attempts.

## Third attempt: twelve-high cell with the ac bench's fallback powered

The small-signal deck of the ac bench kept power_on = 1, so ngspice's transient fallback, where
Newton fails, started from supplies at 0 V (the same cause was found in the model bench,
doc/notes/model-bench-ss-cold.md). With the twelve-high cell and the small-signal deck given
power_on = 0 and precharge = 0, `signoff sim signoff/channel.toml ac --corner C` read 1977.9 Hz and
7.80 dB at tt and 2172.4 Hz and 7.65 dB at ff_hot, as with the four-high cell. At ss_cold Newton,
gmin stepping and source stepping still failed from the settled state, and the transient fallback,
now from powered supplies, again ended in the state with no current in the core (response peaking
at the edge of the sweep). Neither change was kept. After three attempts the envelope's maximum cell
stays at 2.9 UT of gate at ff, 70 C, and the item stays in signoff/pending.
