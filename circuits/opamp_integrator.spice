.subckt opamp_integrator vdd vss vbp inp inn out

* INPUT STAGE
xtail1 tail vbp vdd vdd sg13_lv_pmos w=4u l=2u      ; bias unit, 1 uA at typical
xtail2 tail vbp vdd vdd sg13_lv_pmos w=4u l=2u      ; bias unit
xin_p stage1 inp tail tail sg13_lv_pmos w=80u l=4u ng=8  ; weak inversion, 320 um2, about 0.25 mV of sigma(Vos2)
xin_n mirror inn tail tail sg13_lv_pmos w=80u l=4u ng=8  ; matched to xin_p
xload_d mirror mirror vss vss sg13_lv_nmos w=3u l=24u    ; strong inversion for a low gm, 72 um2
xload_o stage1 mirror vss vss sg13_lv_nmos w=3u l=24u    ; matched to xload_d

* OUTPUT STAGE
* The driver has eight times the mirror's W/L, so at eight times its current the first stage sits
* balanced. It is not drawn as eight mirror units: 576 um2 of gate on stage1 pulled the second pole
* under the crossover. The shorter L leaves 0.03 to 0.11 mV of built-in offset over the corners.
xdrive out stage1 vss vss sg13_lv_nmos w=6u l=6u     ; 8 uA, W/L 8 times xload_d
xsource1 out vbp vdd vdd sg13_lv_pmos w=4u l=2u     ; eight bias units, 8 uA at typical
xsource2 out vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsource3 out vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsource4 out vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsource5 out vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsource6 out vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsource7 out vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsource8 out vbp vdd vdd sg13_lv_pmos w=4u l=2u

* MILLER COMPENSATION
* The zero resistor is rhigh like the bias resistor, so it scales with 1/gm of the driver and
* keeps the zero in the left half plane at every corner.
xzero stage1 miller vss rhigh w=0.5u l=24u          ; about 65 kOhm, zero near the loop crossover
xmiller miller out cap_cmim w=20u l=20u             ; 0.6 pF, GBW above 3 MHz at the slow corner
.ends opamp_integrator
