v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -900 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -360 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -900 -340 0 0 {name=p4 lab=vsn}
C {devices/ipin.sym} -900 -320 0 0 {name=p5 lab=vsc}
C {devices/ipin.sym} -900 -300 0 0 {name=p6 lab=act}
C {devices/iopin.sym} -900 -280 0 0 {name=p7 lab=sp}
C {devices/iopin.sym} -900 -260 0 0 {name=p8 lab=sn}
C {devices/opin.sym} -900 -240 0 0 {name=p9 lab=vq}
T {COMMON-MODE PAIR} -600 -560 0 0 0.3 0.3 {}
T {x - Iq^2 / x = J at each node, Iq2 = 8 Iu} -600 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -420 0 0 {name=MQP l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -540 -450 0 0 {name=l1 lab=sp}
C {devices/lab_pin.sym} -580 -420 0 0 {name=l2 lab=vq}
C {devices/lab_pin.sym} -540 -390 0 0 {name=l3 lab=foot}
C {devices/lab_pin.sym} -540 -420 0 0 {name=l4 lab=sp}
T {Mq, own well} -510 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -320 0 0 {name=MQN l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -540 -350 0 0 {name=l5 lab=sn}
C {devices/lab_pin.sym} -580 -320 0 0 {name=l6 lab=vq}
C {devices/lab_pin.sym} -540 -290 0 0 {name=l7 lab=foot}
C {devices/lab_pin.sym} -540 -320 0 0 {name=l8 lab=sn}
T {as MQP} -510 -365 0 0 0.2 0.2 {}
T {COMMON-MODE REFERENCE} -100 -560 0 0 0.3 0.3 {}
T {vq = vdda - Vsg(Da) - Vsg(follower) - Vsg(Mq) at Iq,} -100 -530 0 0 0.2 0.2 {}
T {the same follower drop as in each half} -100 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -400 0 0 {name=MR1 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -430 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l10 lab=ag}
C {devices/lab_pin.sym} -40 -370 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l12 lab=vdda}
T {as Da, the LPF2 tap} -10 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -300 0 0 {name=MR3 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l15 lab=ag}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l16 lab=vdda}
T {as the half's M3} -10 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -200 0 0 {name=MRF l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l17 lab=ag}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} -40 -170 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l20 lab=ag}
T {as the half's MF, own well} -10 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -100 0 0 {name=MR2 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -130 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l22 lab=vq}
C {devices/lab_pin.sym} -40 -70 0 0 {name=l23 lab=vq}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l24 lab=a}
T {as MQP, own well} -10 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 0 0 0 {name=MQU1 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l25 lab=vq}
C {devices/lab_pin.sym} -80 0 0 0 {name=l26 lab=vsc}
C {devices/lab_pin.sym} -40 30 0 0 {name=l27 lab=qn}
C {devices/lab_pin.sym} -40 0 0 0 {name=l28 lab=vss}
T {upper cascode, holds qd at vsn whatever vq does} -10 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 100 0 0 {name=MQU2 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 70 0 0 {name=l29 lab=qn}
C {devices/lab_pin.sym} -80 100 0 0 {name=l30 lab=vsc}
C {devices/lab_pin.sym} -40 130 0 0 {name=l31 lab=qd}
C {devices/lab_pin.sym} -40 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 200 0 0 {name=MQC l=10u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 170 0 0 {name=l33 lab=qd}
C {devices/lab_pin.sym} -80 200 0 0 {name=l34 lab=vsn}
C {devices/lab_pin.sym} -40 230 0 0 {name=l35 lab=qc}
C {devices/lab_pin.sym} -40 200 0 0 {name=l36 lab=vss}
T {lower cascode, holds qc at the line's lc} -10 155 0 0 0.2 0.2 {}
T {IQ SINK} 700 -560 0 0 0.3 0.3 {}
T {8 big nU on the local line} 700 -530 0 0 0.2 0.2 {}
T {16 x 9.6u/0.13u in series, W/L of 8 nU} 700 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -400 0 0 {name=MQS1 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -430 0 0 {name=l45 lab=qc}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l46 lab=vsn}
C {devices/lab_pin.sym} 760 -370 0 0 {name=l47 lab=nq1}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -300 0 0 {name=MQS2 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l49 lab=nq1}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l50 lab=vsn}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l51 lab=nq2}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 0 {name=MQS3 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -230 0 0 {name=l53 lab=nq2}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l54 lab=vsn}
C {devices/lab_pin.sym} 760 -170 0 0 {name=l55 lab=nq3}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 0 {name=MQS4 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l57 lab=nq3}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l58 lab=vsn}
C {devices/lab_pin.sym} 760 -70 0 0 {name=l59 lab=nq4}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=MQS5 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l61 lab=nq4}
C {devices/lab_pin.sym} 720 0 0 0 {name=l62 lab=vsn}
C {devices/lab_pin.sym} 760 30 0 0 {name=l63 lab=nq5}
C {devices/lab_pin.sym} 760 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MQS6 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l65 lab=nq5}
C {devices/lab_pin.sym} 720 100 0 0 {name=l66 lab=vsn}
C {devices/lab_pin.sym} 760 130 0 0 {name=l67 lab=nq6}
C {devices/lab_pin.sym} 760 100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 0 {name=MQS7 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 0 {name=l69 lab=nq6}
C {devices/lab_pin.sym} 720 200 0 0 {name=l70 lab=vsn}
C {devices/lab_pin.sym} 760 230 0 0 {name=l71 lab=nq7}
C {devices/lab_pin.sym} 760 200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 300 0 0 {name=MQS8 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 270 0 0 {name=l73 lab=nq7}
C {devices/lab_pin.sym} 720 300 0 0 {name=l74 lab=vsn}
C {devices/lab_pin.sym} 760 330 0 0 {name=l75 lab=nq8}
C {devices/lab_pin.sym} 760 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MQS9 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l77 lab=nq8}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l78 lab=vsn}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l79 lab=nq9}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=MQS10 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 0 {name=l81 lab=nq9}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l82 lab=vsn}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=l83 lab=nq10}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MQS11 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 0 {name=l85 lab=nq10}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l86 lab=vsn}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l87 lab=nq11}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MQS12 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l89 lab=nq11}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l90 lab=vsn}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l91 lab=nq12}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MQS13 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l93 lab=nq12}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l94 lab=vsn}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l95 lab=nq13}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MQS14 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l97 lab=nq13}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l98 lab=vsn}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l99 lab=nq14}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MQS15 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l101 lab=nq14}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l102 lab=vsn}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l103 lab=nq15}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MQS16 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l105 lab=nq15}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l106 lab=vsn}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l107 lab=foot}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l108 lab=vss}
T {POWER-DOWN FOOTER} 1500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -440 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -470 0 0 {name=l109 lab=foot}
C {devices/lab_pin.sym} 1520 -440 0 0 {name=l110 lab=act}
C {devices/lab_pin.sym} 1560 -410 0 0 {name=l111 lab=nf1}
C {devices/lab_pin.sym} 1560 -440 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -340 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -370 0 0 {name=l113 lab=nf1}
C {devices/lab_pin.sym} 1520 -340 0 0 {name=l114 lab=act}
C {devices/lab_pin.sym} 1560 -310 0 0 {name=l115 lab=nf2}
C {devices/lab_pin.sym} 1560 -340 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -240 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -270 0 0 {name=l117 lab=nf2}
C {devices/lab_pin.sym} 1520 -240 0 0 {name=l118 lab=act}
C {devices/lab_pin.sym} 1560 -210 0 0 {name=l119 lab=nf3}
C {devices/lab_pin.sym} 1560 -240 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -140 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -170 0 0 {name=l121 lab=nf3}
C {devices/lab_pin.sym} 1520 -140 0 0 {name=l122 lab=act}
C {devices/lab_pin.sym} 1560 -110 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1560 -140 0 0 {name=l124 lab=vss}
