v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -500 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -260 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -500 -240 0 0 {name=p4 lab=act}
C {devices/iopin.sym} -500 -220 0 0 {name=p5 lab=sp}
C {devices/iopin.sym} -500 -200 0 0 {name=p6 lab=sn}
T {SPLITTER PAIR} -300 -500 0 0 0.3 0.3 {}
T {x - Iq^2 / x = J at each node, Iq1 = Iu} -300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -360 0 0 {name=M1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -240 -330 0 0 {name=l1 lab=sp}
C {devices/lab_pin.sym} -240 -390 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} -280 -360 0 0 {name=l3 lab=sp}
C {devices/lab_pin.sym} -240 -360 0 0 {name=l4 lab=vdda}
T {Da, fingers of the full-scale tap} -220 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -220 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -240 -190 0 0 {name=l5 lab=foot}
C {devices/lab_pin.sym} -240 -250 0 0 {name=l6 lab=sp}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l7 lab=vq}
C {devices/lab_pin.sym} -240 -220 0 0 {name=l8 lab=sp}
T {Mq, own well} -220 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -360 0 0 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -330 0 0 {name=l9 lab=sn}
C {devices/lab_pin.sym} 60 -390 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l11 lab=sn}
C {devices/lab_pin.sym} 60 -360 0 0 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -220 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -190 0 0 {name=l13 lab=foot}
C {devices/lab_pin.sym} 60 -250 0 0 {name=l14 lab=sn}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l15 lab=vq}
C {devices/lab_pin.sym} 60 -220 0 0 {name=l16 lab=sn}
T {COMMON-MODE REFERENCE} 300 -500 0 0 0.3 0.3 {}
T {vq = vdda - 2 Vsg(Iq)} 300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -360 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 360 -390 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -220 0 0 {name=M6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -190 0 0 {name=l21 lab=vq}
C {devices/lab_pin.sym} 360 -250 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l23 lab=vq}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l24 lab=a}
T {own well} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -80 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -110 0 0 {name=l25 lab=vq}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l26 lab=nq1}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l29 lab=nq1}
C {devices/lab_pin.sym} 360 30 0 0 {name=l30 lab=nq2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 360 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 80 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 50 0 0 {name=l33 lab=nq2}
C {devices/lab_pin.sym} 360 110 0 0 {name=l34 lab=nq3}
C {devices/lab_pin.sym} 320 80 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 360 80 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 160 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 130 0 0 {name=l37 lab=nq3}
C {devices/lab_pin.sym} 360 190 0 0 {name=l38 lab=foot}
C {devices/lab_pin.sym} 320 160 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 360 160 0 0 {name=l40 lab=vss}
T {one nU sinks Iq} 380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 -360 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 -390 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 -220 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 -250 0 0 {name=l43 lab=vq}
C {devices/lab_pin.sym} 240 -190 0 0 {name=l44 lab=vss}
T {POWER-DOWN FOOTER} 700 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -360 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -390 0 0 {name=l45 lab=foot}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l46 lab=nf1}
C {devices/lab_pin.sym} 720 -360 0 0 {name=l47 lab=act}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -280 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -310 0 0 {name=l49 lab=nf1}
C {devices/lab_pin.sym} 760 -250 0 0 {name=l50 lab=nf2}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l51 lab=act}
C {devices/lab_pin.sym} 760 -280 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -230 0 0 {name=l53 lab=nf2}
C {devices/lab_pin.sym} 760 -170 0 0 {name=l54 lab=nf3}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l55 lab=act}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -120 0 0 {name=M84 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -150 0 0 {name=l57 lab=nf3}
C {devices/lab_pin.sym} 760 -90 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l59 lab=act}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 -360 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 640 -390 0 0 {name=l61 lab=foot}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l62 lab=vss}
