* CONTROLS HELD ACTIVE
* With power_on = 1 the reference and the bias come up with the supplies over 20 us, and with
* precharge = 1 the filters are then precharged for four clock periods from 40 us. The operating
* point sees the dc values (reference and bias on, precharge off).
* Stepping the reference or the bias on after the ramp stalled the transient with a NaN solution
* at that edge, with the extracted core at most corners.
* With precharge_dc = 1 the operating point sees precharge on, as the sequencer's PRECHARGE state.
.param precharge = 1 precharge_dc = 0
von iref_on 0 dc 1 pwl(0 {1 - power_on} 20u 1)
bbias bias_en 0 v = v(vddd)
vpre pre_en 0 dc {vddd*precharge_dc} pwl(0 0 40u 0 40.02u {vddd*precharge} 162u {vddd*precharge} 162.02u 0)
