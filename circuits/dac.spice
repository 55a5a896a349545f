.subckt dac vdd vss q q_n vdac_lo vdac_hi vd

* HIGH LEVEL, ON WHEN q = 1
xmhigh_p vd q_n vdac_hi vdd sg13_lv_pmos w=8u l=0.13u ng=8  ; carries 0.75 V, 1.1 kOhm at ss -40 C 1.08 V
xmhigh_n vd q vdac_hi vss sg13_lv_nmos w=1u l=0.13u

* LOW LEVEL, ON WHEN q = 0
xmlow_n vd q_n vdac_lo vss sg13_lv_nmos w=3u l=0.13u ng=3  ; carries 0.15 V, 0.47 kOhm at ss -40 C 1.08 V as drawn
xmlow_p vd q vdac_lo vdd sg13_lv_pmos w=1u l=0.13u
.ends dac
