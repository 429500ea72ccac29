* CONTROLS HELD ACTIVE
* With power_on = 1 the reference comes on 10 us after the supplies have ramped and the bias 10 us
* later, and with precharge = 1 the filters are then precharged for four clock periods. The
* operating point sees the dc values (reference and bias on, precharge off).
* Raising the bias together with the reference, or before it, stalled the transient with a NaN
* solution at the edge in some mismatch samples at tt.
.param precharge = 1
von iref_on 0 dc 1 pwl(0 {1 - power_on} 30u {1 - power_on} 30.02u 1)
vbias bias_en 0 dc {vddd} pwl(0 {vddd*(1 - power_on)} 40u {vddd*(1 - power_on)} 40.02u {vddd})
vpre pre_en 0 dc 0 pwl(0 0 40u 0 40.02u {vddd*precharge} 162u {vddd*precharge} 162.02u 0)
