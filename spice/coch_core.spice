.subckt coch_core vdda vss vbp act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n

* LPF1 (Is) AND LPF2 (Io)
* LPF1 runs on small fingers to keep the b loop free of extra poles at 0.5 nA.
xlpf1 vdda vss vbp act act_b pre pre_b g1_p g1_n s1_p s1_n k1_p k1_n coch_lpf1
xlpf2 vdda vss vbp act act_b pre pre_b g2_p g2_n s2_p s2_n k2_p k2_n coch_lpf2

* LPF1 INPUT TAPS, J1 = Io - Iin
xm1 k1_p g2_p vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xm2 k1_p gin_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xm3 s1_p g2_n vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xm4 s1_p gin_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xm5 k1_n g2_n vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xm6 k1_n gin_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xm7 s1_n g2_p vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xm8 s1_n gin_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4

* LPF2 INPUT TAPS, J2 = Iin - b Is with b = 20
* The g1 taps use the LPF1 fingers (0.5u/4u), 20 of them for b.
xm9 k2_p gin_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xm10 k2_p g1_n vdda vdda sg13_lv_pmos w=10u l=4u ng=20
xm11 s2_p gin_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xm12 s2_p g1_p vdda vdda sg13_lv_pmos w=10u l=4u ng=20
xm13 k2_n gin_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xm14 k2_n g1_p vdda vdda sg13_lv_pmos w=10u l=4u ng=20
xm15 s2_n gin_p vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xm16 s2_n g1_n vdda vdda sg13_lv_pmos w=10u l=4u ng=20

* OUTPUT COPIES
* The series switch opens in power-down, so the clamped taps do not leak into the next stage.
xm17 out_p g2_p vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xm18 iout_p act_b out_p vdda sg13_lv_pmos w=1u l=0.5u
xm19 out_n g2_n vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xm20 iout_n act_b out_n vdda sg13_lv_pmos w=1u l=0.5u

.ends coch_core
