# Bench reference without compliance

## Failure

The benches sank iref with an ideal PTAT current source and a 10 GOhm shunt. With the reference on and the channel off (the wake bench before enable) nothing in the channel can carry that current, so the source pulled iref to -1.27 V at ss_cold and -0.73 V at ff_hot. coch_bias then drew 11.5 nA from vdda at ff_hot through forward-biased junctions, and the wake bench started from that state, which silicon never reaches.

## Cause

An ideal current source has unlimited compliance. A real reference sinks its current through a transistor, which cannot pull its pin below vss.

## Fix

The PTAT current now reaches iref through a cascoded mirror of kit nMOS on the bench's own supply (benches/lib/reference.spice):

- a diode of four series stacks of ten 0.3 um / 0.13 um devices, and the same stack at the output, so the bench copies the form of the channel's own nU sinks,
- a 4 um / 1 um cascode on each side, which holds the output stack's drain at the diode's own drain,
- mm_ok=0 on every bench device, so a mismatch run varies the channel and not the reference.

In a dc sweep of the mirror alone, the output current stays within 1% of the PTAT value from 0.5 V upwards at tt and ss_cold and reads 1.3% high at ff_hot; at 0.3 V it is 0.5% low at tt and 2.8% low at ss_cold. With the reference off the output stack leaks 0.29 nA at ff_hot with 0.7 V across it.

## Results

The wake bench prints the power-down state's lowest and highest node voltage (every node and branch of the operating point that starts the run, written by wrdata and checked by the post script) and iref's voltage before enable.

| Figure, wake bench, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| iref before enable | 0.13 mV | 0.04 mV | 2.9 mV |
| vdda current with the reference on, channel off (nA) | 1.02 | 0.34 | 6.00 |
| lowest node of the power-down state | -1.4 mV | -0.9 mV | 0.0 mV |
| highest node of the power-down state | vdda + 0.4 mV | vdda | vdda |

The pd bench at ff_hot (schematic) prints 5.45 nA with the reference off, 1 to 2 ms after en falls, and 6.00 nA once the reference is back on with the channel still off. With the reference off, iref rises to 1.28 V, where the leakage of the bench mirror meets that of the channel's reference diode.
