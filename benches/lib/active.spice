* CONTROLS HELD ACTIVE
* The bench holds the bias on and, with precharge = 1, precharges the filters for four clock
* periods once the supplies have ramped; the operating point sees the dc values (bias on,
* precharge off).
.param precharge = 1
von iref_on 0 dc 1 pwl(0 {1 - power_on} 20u 1)
vbias bias_en 0 dc {vddd} pwl(0 {vddd*(1 - power_on)} 20u {vddd})
vpre pre_en 0 dc 0 pwl(0 0 20u 0 20.02u {vddd*precharge} 142u {vddd*precharge} 142.02u 0)
