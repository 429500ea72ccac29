.subckt coch_channel vdda vss iref inp inn bias_en pre_en iout_p iout_n ienv

* CONTROL AND BIAS
xctl vdda vss bias_en pre_en act act_b pre pre_b coch_ctl
xbias vdda vss iref act act_b vbp vbn coch_bias

* SIGNAL PATH
xgm vdda vss inp inn vbp vbn act act_b gin_p gin_n coch_gm
xcore vdda vss vbp act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n coch_core
xenv vdda vss vbp vbn act act_b pre pre_b g2_p g2_n ienv coch_env

.ends coch_channel
