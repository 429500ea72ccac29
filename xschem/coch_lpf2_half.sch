v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -360 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -700 -340 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -700 -320 0 0 {name=p5 lab=vsn}
C {devices/ipin.sym} -700 -300 0 0 {name=p6 lab=act}
C {devices/ipin.sym} -700 -280 0 0 {name=p7 lab=pre}
C {devices/ipin.sym} -700 -260 0 0 {name=p8 lab=pre_b}
C {devices/opin.sym} -700 -240 0 0 {name=p9 lab=g}
C {devices/iopin.sym} -700 -220 0 0 {name=p10 lab=s}
C {devices/iopin.sym} -700 -200 0 0 {name=p11 lab=k}
T {INTEGRATING CAPACITOR} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -460 0 0 {name=C1 model=cap_cmim w=29.9e-6 l=29.9e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} -400 -490 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l2 lab=vdda}
T {4 units of 1.34 pF, top plate on g} -360 -500 0 0 0.2 0.2 {}
T {trimmed for a 2 kHz channel at tt} -360 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -60 -460 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -60 -490 0 0 {name=l3 lab=g}
C {devices/lab_pin.sym} -60 -430 0 0 {name=l4 lab=vss}
T {PUSH, PULL AND LEVEL SHIFT} 100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -460 0 0 {name=M1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 -430 0 0 {name=l5 lab=g}
C {devices/lab_pin.sym} 160 -490 0 0 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 120 -460 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 160 -460 0 0 {name=l8 lab=vdda}
T {push Itau, 1 pU} 180 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -320 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 -290 0 0 {name=l9 lab=foot}
C {devices/lab_pin.sym} 160 -350 0 0 {name=l10 lab=g}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} 160 -320 0 0 {name=l12 lab=g}
T {pull Itau x / I, own well, same fingers as M4} 180 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l13 lab=s}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l16 lab=vdda}
T {Itau into s, so Da still carries x} 440 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l17 lab=p}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l19 lab=p}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l20 lab=s}
T {Itau level shift} 440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M50 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l21 lab=p}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l22 lab=pc}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l23 lab=vsn}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=vss}
T {cascode, holds pc at the drain of the line diode} 440 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l25 lab=pc}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l26 lab=np1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l27 lab=vsn}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l29 lab=np1}
C {devices/lab_pin.sym} 420 10 0 0 {name=l30 lab=np2}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l31 lab=vsn}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l33 lab=np2}
C {devices/lab_pin.sym} 420 90 0 0 {name=l34 lab=np3}
C {devices/lab_pin.sym} 380 60 0 0 {name=l35 lab=vsn}
C {devices/lab_pin.sym} 420 60 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 110 0 0 {name=l37 lab=np3}
C {devices/lab_pin.sym} 420 170 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 380 140 0 0 {name=l39 lab=vsn}
C {devices/lab_pin.sym} 420 140 0 0 {name=l40 lab=vss}
T {one nU on the local line sinks Itau} 440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l41 lab=p}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -60 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l43 lab=s}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 80 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 50 0 0 {name=l45 lab=pc}
C {devices/lab_pin.sym} 300 110 0 0 {name=l46 lab=vss}
T {SIGNAL MIRROR} 700 -560 0 0 0.3 0.3 {}
T {12 x 3.6u/0.13u in series, W/L 2.3, 4.5 UT at ff_hot with 6 nA} 700 -530 0 0 0.2 0.2 {}
T {long cascodes hold kc and sc together, 2.5 UT at ff_hot} 700 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -460 0 0 {name=M60 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -490 0 0 {name=l47 lab=k}
C {devices/lab_pin.sym} 760 -430 0 0 {name=l48 lab=kc}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l49 lab=k}
C {devices/lab_pin.sym} 760 -460 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -380 0 0 {name=M61 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -410 0 0 {name=l51 lab=kc}
C {devices/lab_pin.sym} 760 -350 0 0 {name=l52 lab=nk1}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l53 lab=k}
C {devices/lab_pin.sym} 760 -380 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -300 0 0 {name=M62 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l55 lab=nk1}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l56 lab=nk2}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l57 lab=k}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -220 0 0 {name=M63 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -250 0 0 {name=l59 lab=nk2}
C {devices/lab_pin.sym} 760 -190 0 0 {name=l60 lab=nk3}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l61 lab=k}
C {devices/lab_pin.sym} 760 -220 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -140 0 0 {name=M64 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -170 0 0 {name=l63 lab=nk3}
C {devices/lab_pin.sym} 760 -110 0 0 {name=l64 lab=nk4}
C {devices/lab_pin.sym} 720 -140 0 0 {name=l65 lab=k}
C {devices/lab_pin.sym} 760 -140 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -60 0 0 {name=M65 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -90 0 0 {name=l67 lab=nk4}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l68 lab=nk5}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l69 lab=k}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 20 0 0 {name=M66 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -10 0 0 {name=l71 lab=nk5}
C {devices/lab_pin.sym} 760 50 0 0 {name=l72 lab=nk6}
C {devices/lab_pin.sym} 720 20 0 0 {name=l73 lab=k}
C {devices/lab_pin.sym} 760 20 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=M67 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l75 lab=nk6}
C {devices/lab_pin.sym} 760 130 0 0 {name=l76 lab=nk7}
C {devices/lab_pin.sym} 720 100 0 0 {name=l77 lab=k}
C {devices/lab_pin.sym} 760 100 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 180 0 0 {name=M68 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 150 0 0 {name=l79 lab=nk7}
C {devices/lab_pin.sym} 760 210 0 0 {name=l80 lab=nk8}
C {devices/lab_pin.sym} 720 180 0 0 {name=l81 lab=k}
C {devices/lab_pin.sym} 760 180 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 260 0 0 {name=M69 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 230 0 0 {name=l83 lab=nk8}
C {devices/lab_pin.sym} 760 290 0 0 {name=l84 lab=nk9}
C {devices/lab_pin.sym} 720 260 0 0 {name=l85 lab=k}
C {devices/lab_pin.sym} 760 260 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 340 0 0 {name=M610 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 310 0 0 {name=l87 lab=nk9}
C {devices/lab_pin.sym} 760 370 0 0 {name=l88 lab=nk10}
C {devices/lab_pin.sym} 720 340 0 0 {name=l89 lab=k}
C {devices/lab_pin.sym} 760 340 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 420 0 0 {name=M611 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 390 0 0 {name=l91 lab=nk10}
C {devices/lab_pin.sym} 760 450 0 0 {name=l92 lab=nk11}
C {devices/lab_pin.sym} 720 420 0 0 {name=l93 lab=k}
C {devices/lab_pin.sym} 760 420 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 500 0 0 {name=M612 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 470 0 0 {name=l95 lab=nk11}
C {devices/lab_pin.sym} 760 530 0 0 {name=l96 lab=foot}
C {devices/lab_pin.sym} 720 500 0 0 {name=l97 lab=k}
C {devices/lab_pin.sym} 760 500 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -460 0 0 {name=M70 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l99 lab=s}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l100 lab=sc}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l101 lab=k}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=M71 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -410 0 0 {name=l103 lab=sc}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l104 lab=ns1}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l105 lab=k}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M72 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l107 lab=ns1}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l108 lab=ns2}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l109 lab=k}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 0 {name=M73 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l111 lab=ns2}
C {devices/lab_pin.sym} 1020 -190 0 0 {name=l112 lab=ns3}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l113 lab=k}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=M74 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l115 lab=ns3}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l116 lab=ns4}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l117 lab=k}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=M75 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l119 lab=ns4}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l120 lab=ns5}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l121 lab=k}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=M76 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l123 lab=ns5}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l124 lab=ns6}
C {devices/lab_pin.sym} 980 20 0 0 {name=l125 lab=k}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M77 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l127 lab=ns6}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l128 lab=ns7}
C {devices/lab_pin.sym} 980 100 0 0 {name=l129 lab=k}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=M78 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l131 lab=ns7}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l132 lab=ns8}
C {devices/lab_pin.sym} 980 180 0 0 {name=l133 lab=k}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=M79 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l135 lab=ns8}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l136 lab=ns9}
C {devices/lab_pin.sym} 980 260 0 0 {name=l137 lab=k}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 340 0 0 {name=M710 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l139 lab=ns9}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l140 lab=ns10}
C {devices/lab_pin.sym} 980 340 0 0 {name=l141 lab=k}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=M711 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l143 lab=ns10}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l144 lab=ns11}
C {devices/lab_pin.sym} 980 420 0 0 {name=l145 lab=k}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M712 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l147 lab=ns11}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l148 lab=foot}
C {devices/lab_pin.sym} 980 500 0 0 {name=l149 lab=k}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 -460 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 640 -490 0 0 {name=l151 lab=k}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 -320 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 640 -350 0 0 {name=l153 lab=kc}
C {devices/lab_pin.sym} 640 -290 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 -180 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 640 -210 0 0 {name=l155 lab=sc}
C {devices/lab_pin.sym} 640 -150 0 0 {name=l156 lab=vss}
T {POWER-DOWN FOOTER} 1300 -560 0 0 0.3 0.3 {}
T {cuts every tap path in power-down, 4 x 1u/0.13u} 1300 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -460 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -490 0 0 {name=l157 lab=foot}
C {devices/lab_pin.sym} 1360 -430 0 0 {name=l158 lab=nf1}
C {devices/lab_pin.sym} 1320 -460 0 0 {name=l159 lab=act}
C {devices/lab_pin.sym} 1360 -460 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -380 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -410 0 0 {name=l161 lab=nf1}
C {devices/lab_pin.sym} 1360 -350 0 0 {name=l162 lab=nf2}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l163 lab=act}
C {devices/lab_pin.sym} 1360 -380 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -300 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l165 lab=nf2}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=l166 lab=nf3}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l167 lab=act}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -220 0 0 {name=M84 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -250 0 0 {name=l169 lab=nf3}
C {devices/lab_pin.sym} 1360 -190 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l171 lab=act}
C {devices/lab_pin.sym} 1360 -220 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 -460 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1240 -490 0 0 {name=l173 lab=foot}
C {devices/lab_pin.sym} 1240 -430 0 0 {name=l174 lab=vss}
T {CLAMP AND PRECHARGE} 1600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -460 0 0 {name=M9 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -430 0 0 {name=l175 lab=g}
C {devices/lab_pin.sym} 1660 -490 0 0 {name=l176 lab=vdda}
C {devices/lab_pin.sym} 1620 -460 0 0 {name=l177 lab=act}
C {devices/lab_pin.sym} 1660 -460 0 0 {name=l178 lab=vdda}
T {clamp, 4 pA off at ff_hot} 1680 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -320 0 0 {name=M10 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -290 0 0 {name=l179 lab=g}
C {devices/lab_pin.sym} 1660 -350 0 0 {name=l180 lab=r}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l181 lab=pre_b}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l182 lab=vdda}
T {precharge switch, 8 pA off at ff_hot} 1680 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -460 0 0 {name=M11 l=8u w=80u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l183 lab=r}
C {devices/lab_pin.sym} 1920 -490 0 0 {name=l184 lab=vdda}
C {devices/lab_pin.sym} 1880 -460 0 0 {name=l185 lab=r}
C {devices/lab_pin.sym} 1920 -460 0 0 {name=l186 lab=vdda}
T {replica, 80 fingers of the LPF2 tap (1u/8u) at 40 nA} 1940 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -320 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -350 0 0 {name=l187 lab=r}
C {devices/lab_pin.sym} 1920 -290 0 0 {name=l188 lab=rs}
C {devices/lab_pin.sym} 1880 -320 0 0 {name=l189 lab=pre}
C {devices/lab_pin.sym} 1920 -320 0 0 {name=l190 lab=vss}
T {replica switch, narrow against the wide sink leaking at ff_hot} 1940 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -460 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 0 {name=l191 lab=r}
C {devices/lab_pin.sym} 2220 -490 0 0 {name=l192 lab=vdda}
C {devices/lab_pin.sym} 2180 -460 0 0 {name=l193 lab=pre}
C {devices/lab_pin.sym} 2220 -460 0 0 {name=l194 lab=vdda}
T {holds r at vdda outside precharge, so the idle diode has a DC path} 2240 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=M131 l=0.13u w=24u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l195 lab=rs}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l196 lab=nr1}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l197 lab=vbn}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -120 0 0 {name=M132 l=0.13u w=24u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l199 lab=nr1}
C {devices/lab_pin.sym} 1920 -90 0 0 {name=l200 lab=nr2}
C {devices/lab_pin.sym} 1880 -120 0 0 {name=l201 lab=vbn}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -40 0 0 {name=M133 l=0.13u w=24u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l203 lab=nr2}
C {devices/lab_pin.sym} 1920 -10 0 0 {name=l204 lab=nr3}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l205 lab=vbn}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 40 0 0 {name=M134 l=0.13u w=24u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 10 0 0 {name=l207 lab=nr3}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1880 40 0 0 {name=l209 lab=vbn}
C {devices/lab_pin.sym} 1920 40 0 0 {name=l210 lab=vss}
T {80 nU in 0.3 um fingers, 40 nA} 1940 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -460 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -490 0 0 {name=l211 lab=r}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l212 lab=vss}
