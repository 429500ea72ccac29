.subckt coch_lpf2 vdda vss vbp act act_b pre pre_b gp gn sp sn kp kn

* PUSH-PULL HALVES
xplus vdda vss vbp vrp vq act pre pre_b gp sp kp coch_lpf2_half
xminus vdda vss vbp vrp vq act pre pre_b gn sn kn coch_lpf2_half

* SPLITTER, COMMON-MODE REFERENCE AND IQ SINK
xsplit vdda vss vbp vsn vsc act sp sn vq coch_lpf2_split

* IQ SINK LINE
* Eight pU feed a diode of the sink's own geometry under the same two cascodes, so the sink copies
* it one to one, its drains sit at the diode's and Iq follows the pU. The diode and its pU have the
* sink's eight fingers because a one-finger line set most of the spread of Iq under mismatch. The
* long lower cascode runs near 1 UT when hot, so it is copied rather than merely biased.
* vsn has no pull-down: a short stack off at ff_hot leaked 30 to 60 pA of the line, and the diode
* alone takes vsn down to the leakage of the pU once vbp is at vdda.
xmline vsc vbp vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xmlu1 vsc vsc lu vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xmlu2 lu vsc vsn vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xmlc vsn vsn lc vss sg13_lv_nmos w=2.4u l=10u ng=8
xml1 lc vsn ln1 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml2 ln1 vsn ln2 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml3 ln2 vsn ln3 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml4 ln3 vsn ln4 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml5 ln4 vsn ln5 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml6 ln5 vsn ln6 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml7 ln6 vsn ln7 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml8 ln7 vsn ln8 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml9 ln8 vsn ln9 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml10 ln9 vsn ln10 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml11 ln10 vsn ln11 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml12 ln11 vsn ln12 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml13 ln12 vsn ln13 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml14 ln13 vsn ln14 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml15 ln14 vsn ln15 vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xml16 ln15 vsn vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8

* REPLICA LINE
* While pre is high, ten pU feed a one-finger diode of the replica sink's own geometry, so the eight
* fingers of each half's sink copy 80 Iu = 40 nA exactly and the line costs no current otherwise.
xmrl rl vbp vdda vdda sg13_lv_pmos w=10u l=8u ng=10
xmrs vrp pre_b rl vdda sg13_lv_pmos w=0.15u l=0.5u
* holds vrp at vss outside precharge, so that no node of the line rests on leakage alone
xmro vrp pre_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xmrd1 vrp vrp nrd1 vss sg13_lv_nmos w=1.2u l=0.13u
xmrd2 nrd1 vrp nrd2 vss sg13_lv_nmos w=1.2u l=0.13u
xmrd3 nrd2 vrp nrd3 vss sg13_lv_nmos w=1.2u l=0.13u
xmrd4 nrd3 vrp vss vss sg13_lv_nmos w=1.2u l=0.13u

.ends coch_lpf2
