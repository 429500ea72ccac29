* PTAT REFERENCE
* The PTAT current, 10 nA at 27 C while node iref_on is at 1, reaches iref through a cascoded mirror of
* kit nMOS on the bench's own supply, so iref never goes below vss while the channel is off. The mirror
* devices take mm_ok=0 because mismatch samples belong to the channel, not to the bench.
vreference reference_supply 0 {vdd}
breference reference_supply reference_gate i = {10n/300.15} * (temper + 273.15) * v(iref_on)
xreference_dc reference_gate reference_gate reference_diode 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 mm_ok=0
xreference_d1 reference_diode reference_diode reference_d1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_d2 reference_d1 reference_diode reference_d2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_d3 reference_d2 reference_diode reference_d3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_d4 reference_d3 reference_diode 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_oc iref reference_gate reference_out 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 mm_ok=0
xreference_o1 reference_out reference_diode reference_o1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_o2 reference_o1 reference_diode reference_o2 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_o3 reference_o2 reference_diode reference_o3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
xreference_o4 reference_o3 reference_diode 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=10 mm_ok=0
