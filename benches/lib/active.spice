* CONTROLS HELD ACTIVE
* The reference and the bias come on 10 us after the supplies have ramped (power_on = 1), and with
* precharge = 1 the filters are then precharged for four clock periods. The operating point sees
* the dc values (reference and bias on, precharge off).
.param precharge = 1
von iref_on 0 dc 1 pwl(0 {1 - power_on} 30u {1 - power_on} 30.02u 1)
vbias bias_en 0 dc {vddd} pwl(0 {vddd*(1 - power_on)} 30u {vddd*(1 - power_on)} 30.02u {vddd})
vpre pre_en 0 dc 0 pwl(0 0 30u 0 30.02u {vddd*precharge} 152u {vddd*precharge} 152.02u 0)
