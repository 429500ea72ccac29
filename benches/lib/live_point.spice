* LIVE OPERATING POINT
* Control lines, included inside the .control block of a deck that holds the channel active, after
* `set live_name = NAME` and `set live_params = "NAME=VALUE ..."` (parameters of the copy). They end
* with the copy NAME.cir sourced at its live operating point, whose guess is in NAME.ic.
* Newton, gmin and source stepping do not reach the live state from no guess at tt and ss_cold
* (see the design note on the channel's operating point), but they do reach the PRECHARGE state,
* where every filter and smoother capacitor is tied to a replica of its resting voltage. The guess
* is the state after 1.5 ms of SETTLE from there, as when the sequencer releases precharge. Its
* first steps are short, because it stopped at the release with a timestep too small on inp. Its
* held operating point gets 100 Newton iterations before gmin stepping instead of 5000, because in
* some decks Newton spent minutes on them. The transient fallback is cut to 2 ps in both operating
* points, so a point that Newton does not reach stops the run.
optran 1 1 1 1p 2p 0
shell python3 $ROOT/benches/lib/settled_deck.py {$live_name}_precharged.cir power_on=0 precharge_dc=1 $live_params
source {$live_name}_precharged.cir
op
wrnodev {$live_name}_precharged.ic
shell python3 $ROOT/benches/lib/settled_deck.py {$live_name}_released.cir --hold {$live_name}_precharged.ic power_on=0 precharge=0 $live_params
source {$live_name}_released.cir
option itl1=100
save v(vdda)
tran 0.1u 1.5m 0 20u
option itl1=5000
wrnodev {$live_name}.ic
shell python3 $ROOT/benches/lib/settled_deck.py {$live_name}.cir --state {$live_name}.ic power_on=0 precharge=0 $live_params
source {$live_name}.cir
op
