* SUPPLIES
* vdda is measured alone; the sequencer and its buffers sit on vddd
* With power_on = 1 a transient starts from every supply at 0 V and ramps them in 20 us, so that
* its first point is the trivial all-zero one; the operating point always takes the dc values.
.param power_on = 0
vdda vdda 0 dc {vdd} pwl(0 {vdd*(1 - power_on)} 20u {vdd})
vddd vddd 0 dc {vddd} pwl(0 {vddd*(1 - power_on)} 20u {vddd})
