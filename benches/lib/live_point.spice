* LIVE OPERATING POINT
* Control lines, included inside the .control block of a deck that holds the channel active.
* Newton, gmin and source stepping do not reach the live state from no guess at tt and ss_cold
* (see the design note on the channel's operating point), but they do reach the PRECHARGE state,
* where every filter and smoother capacitor is tied to a replica of its resting voltage. The guess
* is then the state after 1.5 ms of SETTLE from there, as when the sequencer releases precharge.
* The transient fallback is cut to 2 ps in both operating points, so a point that Newton does not
* reach stops the run.
optran 1 1 1 1p 2p 0
shell python3 $ROOT/benches/lib/settled_deck.py precharged.cir power_on=0 precharge_dc=1
source precharged.cir
op
wrnodev precharged.ic
shell python3 $ROOT/benches/lib/settled_deck.py released.cir --hold precharged.ic power_on=0 precharge=0
source released.cir
save v(vdda)
tran 0.1u 1.5m 0 20u
wrnodev released.ic
shell python3 $ROOT/benches/lib/settled_deck.py live.cir --state released.ic power_on=0 precharge=0
source live.cir
op
