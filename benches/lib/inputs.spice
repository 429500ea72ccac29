* INPUTS
* The bench drives node vd with the differential input; each side sees 10 kOhm at 0.4 V common mode.
vcm cm 0 dc 0.4 pwl(0 {0.4*(1 - power_on)} 20u 0.4)
einp inp_src cm vd 0 0.5
einn inn_src cm vd 0 -0.5
rinp inp_src inp 10k
rinn inn_src inn 10k
* pad and wiring capacitance of each input
cinp inp 0 0.2p
cinn inn 0 0.2p
