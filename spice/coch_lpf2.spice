.subckt coch_lpf2 vdda vss vbp vbn act act_b pre pre_b gp gn sp sn kp kn

* PUSH-PULL HALVES
xplus vdda vss vbp vbn vsn act pre pre_b gp sp kp coch_lpf2_half
xminus vdda vss vbp vbn vsn act pre pre_b gn sn kn coch_lpf2_half

* SPLITTER AND COMMON-MODE REFERENCE
xsplit vdda vss vbn act sp sn coch_lpf2_split

* LEVEL-SHIFT SINK LINE
* The sinks copy a pU through a cascoded diode, so their current follows the push and not vbn.
xmline vsn vbp vdda vdda sg13_lv_pmos w=1u l=8u
xmlc vsn vsn lc vss sg13_lv_nmos w=0.3u l=10u
xml1 lc vsn ln1 vss sg13_lv_nmos w=0.3u l=0.13u
xml2 ln1 vsn ln2 vss sg13_lv_nmos w=0.3u l=0.13u
xml3 ln2 vsn ln3 vss sg13_lv_nmos w=0.3u l=0.13u
xml4 ln3 vsn vss vss sg13_lv_nmos w=0.3u l=0.13u
xmloff1 vsn act_b lo vss sg13_lv_nmos w=0.15u l=0.13u
xmloff2 lo act_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xcvsn vsn vss cparasitic C=10f
xclc lc vss cparasitic C=2f

.ends coch_lpf2
