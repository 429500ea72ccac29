v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -900 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -360 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -900 -340 0 0 {name=p4 lab=vrp}
C {devices/ipin.sym} -900 -320 0 0 {name=p5 lab=vq}
C {devices/ipin.sym} -900 -300 0 0 {name=p6 lab=act}
C {devices/ipin.sym} -900 -280 0 0 {name=p7 lab=pre}
C {devices/ipin.sym} -900 -260 0 0 {name=p8 lab=pre_b}
C {devices/opin.sym} -900 -240 0 0 {name=p9 lab=g}
C {devices/iopin.sym} -900 -220 0 0 {name=p10 lab=s}
C {devices/iopin.sym} -900 -200 0 0 {name=p11 lab=k}
T {INTEGRATING CAPACITOR} -600 -560 0 0 0.3 0.3 {}
T {4 units of 1.18 pF, top plate on g, side trimmed for CF on the extracted core} -600 -530 0 0 0.2 0.2 {}
T {trimmed for a 2 kHz channel at tt} -600 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -400 0 0 {name=C1 model=cap_cmim w=28.1e-6 l=28.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -430 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} -560 -370 0 0 {name=l2 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} -560 -300 0 0 {name=C2 model=cap_cmim w=28.1e-6 l=28.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -330 0 0 {name=l3 lab=g}
C {devices/lab_pin.sym} -560 -270 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} -560 -200 0 0 {name=C3 model=cap_cmim w=28.1e-6 l=28.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -230 0 0 {name=l5 lab=g}
C {devices/lab_pin.sym} -560 -170 0 0 {name=l6 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} -560 -100 0 0 {name=C4 model=cap_cmim w=28.1e-6 l=28.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -130 0 0 {name=l7 lab=g}
C {devices/lab_pin.sym} -560 -70 0 0 {name=l8 lab=vdda}
T {SPLITTER DIODE AND LEVEL SHIFT} -100 -560 0 0 0.3 0.3 {}
T {Da takes its gate from a follower on s, so s sits a follower drop} -100 -530 0 0 0.2 0.2 {}
T {below a plain diode and the taps into s keep their headroom.} -100 -510 0 0 0.2 0.2 {}
T {M2 reads s directly, and the follower drop stands in the loop where} -100 -490 0 0 0.2 0.2 {}
T {the level-shift diode stood: I = x (M3 / M1) (M2 / Mf) at rest.} -100 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -360 0 0 {name=MDA l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -390 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} -80 -360 0 0 {name=l12 lab=sg}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l13 lab=s}
C {devices/lab_pin.sym} -40 -360 0 0 {name=l14 lab=vdda}
T {Da, the LPF2 tap (8 x 1u/8u)} -10 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -260 0 0 {name=M3 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -290 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} -80 -260 0 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l17 lab=sg}
C {devices/lab_pin.sym} -40 -260 0 0 {name=l18 lab=vdda}
T {follower feed, 8 pU, fast enough for the gate of Da} -10 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -160 0 0 {name=MF l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -190 0 0 {name=l19 lab=sg}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l20 lab=s}
C {devices/lab_pin.sym} -40 -130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l22 lab=sg}
T {follower, own well, 8 x M2} -10 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -60 0 0 {name=M1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -90 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l25 lab=g}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l26 lab=vdda}
T {push Itau, 1 pU} -10 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 40 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 10 0 0 {name=l27 lab=g}
C {devices/lab_pin.sym} -80 40 0 0 {name=l28 lab=s}
C {devices/lab_pin.sym} -40 70 0 0 {name=l29 lab=foot}
C {devices/lab_pin.sym} -40 40 0 0 {name=l30 lab=g}
T {pull Itau x / I, own well, small gate so that s stays fast} -10 -5 0 0 0.2 0.2 {}
T {SIGNAL MIRROR} 400 -560 0 0 0.3 0.3 {}
T {12 x 3.6u/0.13u in series under two cascodes on each side} 400 -530 0 0 0.2 0.2 {}
T {the upper cascodes on km hold sd at kg, so both stacks see the same drain} 400 -510 0 0 0.2 0.2 {}
T {MKC holds the k taps near s, so they deliver what the s taps deliver} 400 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -380 0 0 {name=MKC l=4u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -410 0 0 {name=l35 lab=k}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l36 lab=vq}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l37 lab=km}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l38 lab=k}
T {tap cascode on vq, own well, 3 x M6 for about 3 Iq2} 490 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -280 0 0 {name=M600 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -310 0 0 {name=l39 lab=km}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l40 lab=km}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l41 lab=kg}
C {devices/lab_pin.sym} 460 -280 0 0 {name=l42 lab=vss}
T {input upper cascode} 490 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -180 0 0 {name=M60 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l43 lab=kg}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l44 lab=kg}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l45 lab=kc}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l46 lab=vss}
T {input lower cascode, wide for kc headroom} 490 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -80 0 0 {name=M700 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -110 0 0 {name=l47 lab=s}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l48 lab=km}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l49 lab=sd}
C {devices/lab_pin.sym} 460 -80 0 0 {name=l50 lab=vss}
T {as M600} 490 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 20 0 0 {name=M70 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -10 0 0 {name=l51 lab=sd}
C {devices/lab_pin.sym} 420 20 0 0 {name=l52 lab=kg}
C {devices/lab_pin.sym} 460 50 0 0 {name=l53 lab=sc}
C {devices/lab_pin.sym} 460 20 0 0 {name=l54 lab=vss}
T {as M60} 490 -25 0 0 0.2 0.2 {}
T {INPUT STACK} 900 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -440 0 0 {name=M61 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -470 0 0 {name=l67 lab=kc}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l68 lab=kg}
C {devices/lab_pin.sym} 960 -410 0 0 {name=l69 lab=nk1}
C {devices/lab_pin.sym} 960 -440 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -340 0 0 {name=M62 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -370 0 0 {name=l71 lab=nk1}
C {devices/lab_pin.sym} 920 -340 0 0 {name=l72 lab=kg}
C {devices/lab_pin.sym} 960 -310 0 0 {name=l73 lab=nk2}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -240 0 0 {name=M63 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -270 0 0 {name=l75 lab=nk2}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l76 lab=kg}
C {devices/lab_pin.sym} 960 -210 0 0 {name=l77 lab=nk3}
C {devices/lab_pin.sym} 960 -240 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -140 0 0 {name=M64 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -170 0 0 {name=l79 lab=nk3}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l80 lab=kg}
C {devices/lab_pin.sym} 960 -110 0 0 {name=l81 lab=nk4}
C {devices/lab_pin.sym} 960 -140 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -40 0 0 {name=M65 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -70 0 0 {name=l83 lab=nk4}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l84 lab=kg}
C {devices/lab_pin.sym} 960 -10 0 0 {name=l85 lab=nk5}
C {devices/lab_pin.sym} 960 -40 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 60 0 0 {name=M66 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 30 0 0 {name=l87 lab=nk5}
C {devices/lab_pin.sym} 920 60 0 0 {name=l88 lab=kg}
C {devices/lab_pin.sym} 960 90 0 0 {name=l89 lab=nk6}
C {devices/lab_pin.sym} 960 60 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 160 0 0 {name=M67 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 130 0 0 {name=l91 lab=nk6}
C {devices/lab_pin.sym} 920 160 0 0 {name=l92 lab=kg}
C {devices/lab_pin.sym} 960 190 0 0 {name=l93 lab=nk7}
C {devices/lab_pin.sym} 960 160 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=M68 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 0 {name=l95 lab=nk7}
C {devices/lab_pin.sym} 920 260 0 0 {name=l96 lab=kg}
C {devices/lab_pin.sym} 960 290 0 0 {name=l97 lab=nk8}
C {devices/lab_pin.sym} 960 260 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 360 0 0 {name=M69 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 330 0 0 {name=l99 lab=nk8}
C {devices/lab_pin.sym} 920 360 0 0 {name=l100 lab=kg}
C {devices/lab_pin.sym} 960 390 0 0 {name=l101 lab=nk9}
C {devices/lab_pin.sym} 960 360 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 460 0 0 {name=M610 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 430 0 0 {name=l103 lab=nk9}
C {devices/lab_pin.sym} 920 460 0 0 {name=l104 lab=kg}
C {devices/lab_pin.sym} 960 490 0 0 {name=l105 lab=nk10}
C {devices/lab_pin.sym} 960 460 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 560 0 0 {name=M611 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 530 0 0 {name=l107 lab=nk10}
C {devices/lab_pin.sym} 920 560 0 0 {name=l108 lab=kg}
C {devices/lab_pin.sym} 960 590 0 0 {name=l109 lab=nk11}
C {devices/lab_pin.sym} 960 560 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 660 0 0 {name=M612 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 630 0 0 {name=l111 lab=nk11}
C {devices/lab_pin.sym} 920 660 0 0 {name=l112 lab=kg}
C {devices/lab_pin.sym} 960 690 0 0 {name=l113 lab=foot}
C {devices/lab_pin.sym} 960 660 0 0 {name=l114 lab=vss}
T {OUTPUT STACK} 1400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -440 0 0 {name=M71 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -470 0 0 {name=l115 lab=sc}
C {devices/lab_pin.sym} 1420 -440 0 0 {name=l116 lab=kg}
C {devices/lab_pin.sym} 1460 -410 0 0 {name=l117 lab=ns1}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -340 0 0 {name=M72 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -370 0 0 {name=l119 lab=ns1}
C {devices/lab_pin.sym} 1420 -340 0 0 {name=l120 lab=kg}
C {devices/lab_pin.sym} 1460 -310 0 0 {name=l121 lab=ns2}
C {devices/lab_pin.sym} 1460 -340 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -240 0 0 {name=M73 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -270 0 0 {name=l123 lab=ns2}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l124 lab=kg}
C {devices/lab_pin.sym} 1460 -210 0 0 {name=l125 lab=ns3}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -140 0 0 {name=M74 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l127 lab=ns3}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l128 lab=kg}
C {devices/lab_pin.sym} 1460 -110 0 0 {name=l129 lab=ns4}
C {devices/lab_pin.sym} 1460 -140 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -40 0 0 {name=M75 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -70 0 0 {name=l131 lab=ns4}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l132 lab=kg}
C {devices/lab_pin.sym} 1460 -10 0 0 {name=l133 lab=ns5}
C {devices/lab_pin.sym} 1460 -40 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 60 0 0 {name=M76 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l135 lab=ns5}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l136 lab=kg}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l137 lab=ns6}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 160 0 0 {name=M77 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l139 lab=ns6}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l140 lab=kg}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l141 lab=ns7}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=M78 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l143 lab=ns7}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l144 lab=kg}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l145 lab=ns8}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 360 0 0 {name=M79 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l147 lab=ns8}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l148 lab=kg}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l149 lab=ns9}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 460 0 0 {name=M710 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l151 lab=ns9}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l152 lab=kg}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l153 lab=ns10}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=M711 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 530 0 0 {name=l155 lab=ns10}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l156 lab=kg}
C {devices/lab_pin.sym} 1460 590 0 0 {name=l157 lab=ns11}
C {devices/lab_pin.sym} 1460 560 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 660 0 0 {name=M712 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l159 lab=ns11}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l160 lab=kg}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l161 lab=foot}
C {devices/lab_pin.sym} 1460 660 0 0 {name=l162 lab=vss}
T {POWER-DOWN FOOTER} 1900 -560 0 0 0.3 0.3 {}
T {cuts every tap path in power-down, 4 x 0.15u/0.13u, narrow for the gate current of act at ff_hot} 1900 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -420 0 0 {name=M81 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -450 0 0 {name=l163 lab=foot}
C {devices/lab_pin.sym} 1920 -420 0 0 {name=l164 lab=act}
C {devices/lab_pin.sym} 1960 -390 0 0 {name=l165 lab=nf1}
C {devices/lab_pin.sym} 1960 -420 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -320 0 0 {name=M82 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -350 0 0 {name=l167 lab=nf1}
C {devices/lab_pin.sym} 1920 -320 0 0 {name=l168 lab=act}
C {devices/lab_pin.sym} 1960 -290 0 0 {name=l169 lab=nf2}
C {devices/lab_pin.sym} 1960 -320 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -220 0 0 {name=M83 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -250 0 0 {name=l171 lab=nf2}
C {devices/lab_pin.sym} 1920 -220 0 0 {name=l172 lab=act}
C {devices/lab_pin.sym} 1960 -190 0 0 {name=l173 lab=nf3}
C {devices/lab_pin.sym} 1960 -220 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -120 0 0 {name=M84 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l175 lab=nf3}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l176 lab=act}
C {devices/lab_pin.sym} 1960 -90 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1960 -120 0 0 {name=l178 lab=vss}
T {CLAMP AND PRECHARGE} 2400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -440 0 0 {name=M9 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -470 0 0 {name=l181 lab=vdda}
C {devices/lab_pin.sym} 2420 -440 0 0 {name=l182 lab=act}
C {devices/lab_pin.sym} 2460 -410 0 0 {name=l183 lab=g}
C {devices/lab_pin.sym} 2460 -440 0 0 {name=l184 lab=vdda}
T {clamp, 4 pA off at ff_hot} 2490 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -340 0 0 {name=M10 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -370 0 0 {name=l185 lab=r}
C {devices/lab_pin.sym} 2420 -340 0 0 {name=l186 lab=pre_b}
C {devices/lab_pin.sym} 2460 -310 0 0 {name=l187 lab=g}
C {devices/lab_pin.sym} 2460 -340 0 0 {name=l188 lab=vdda}
T {precharge switch, 8 pA off at ff_hot} 2490 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -240 0 0 {name=M11 l=8u w=80u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -270 0 0 {name=l189 lab=vdda}
C {devices/lab_pin.sym} 2420 -240 0 0 {name=l190 lab=r}
C {devices/lab_pin.sym} 2460 -210 0 0 {name=l191 lab=r}
C {devices/lab_pin.sym} 2460 -240 0 0 {name=l192 lab=vdda}
T {replica, 80 fingers of the LPF2 tap unit at 40 nA, the current density of g at rest} 2490 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -140 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -170 0 0 {name=l193 lab=r}
C {devices/lab_pin.sym} 2420 -140 0 0 {name=l194 lab=pre}
C {devices/lab_pin.sym} 2460 -110 0 0 {name=l195 lab=rs}
C {devices/lab_pin.sym} 2460 -140 0 0 {name=l196 lab=vss}
T {replica switch, narrow against the wide sink leaking at ff_hot} 2490 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -40 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -70 0 0 {name=l197 lab=vdda}
C {devices/lab_pin.sym} 2420 -40 0 0 {name=l198 lab=pre}
C {devices/lab_pin.sym} 2460 -10 0 0 {name=l199 lab=r}
C {devices/lab_pin.sym} 2460 -40 0 0 {name=l200 lab=vdda}
T {holds r at vdda outside precharge, so the idle diode has a DC path} 2490 -85 0 0 0.2 0.2 {}
T {REPLICA SINK} 2900 -560 0 0 0.3 0.3 {}
T {8 fingers copying the one-finger diode of the replica line, 40 nA} 2900 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -420 0 0 {name=M131 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 -450 0 0 {name=l203 lab=rs}
C {devices/lab_pin.sym} 2920 -420 0 0 {name=l204 lab=vrp}
C {devices/lab_pin.sym} 2960 -390 0 0 {name=l205 lab=nr1}
C {devices/lab_pin.sym} 2960 -420 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -320 0 0 {name=M132 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 -350 0 0 {name=l207 lab=nr1}
C {devices/lab_pin.sym} 2920 -320 0 0 {name=l208 lab=vrp}
C {devices/lab_pin.sym} 2960 -290 0 0 {name=l209 lab=nr2}
C {devices/lab_pin.sym} 2960 -320 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -220 0 0 {name=M133 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 -250 0 0 {name=l211 lab=nr2}
C {devices/lab_pin.sym} 2920 -220 0 0 {name=l212 lab=vrp}
C {devices/lab_pin.sym} 2960 -190 0 0 {name=l213 lab=nr3}
C {devices/lab_pin.sym} 2960 -220 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -120 0 0 {name=M134 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 -150 0 0 {name=l215 lab=nr3}
C {devices/lab_pin.sym} 2920 -120 0 0 {name=l216 lab=vrp}
C {devices/lab_pin.sym} 2960 -90 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 2960 -120 0 0 {name=l218 lab=vss}
