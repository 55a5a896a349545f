.subckt opamp_integrator vdd vss vbp inp inn out

* INPUT STAGE
xtail1 tail vbp vdd vdd sg13_lv_pmos w=4u l=2u      ; bias unit, 1 uA at typical
xtail2 tail vbp vdd vdd sg13_lv_pmos w=4u l=2u      ; bias unit
xin_p stage1 inp tail tail sg13_lv_pmos w=20u l=2u ng=2  ; weak inversion, sigma(dVt) 0.49 mV for the pair
xin_n mirror inn tail tail sg13_lv_pmos w=20u l=2u ng=2  ; matched to xin_p
xload_d mirror mirror vss vss sg13_lv_nmos w=4u l=3u     ; moderate inversion, gm below the pair's for matching
xload_o stage1 mirror vss vss sg13_lv_nmos w=4u l=3u     ; matched to xload_d

* OUTPUT STAGE
* The driver is eight fingers of the mirror device, so at eight times the mirror current its Vgs
* equals the mirror's and the first stage sits balanced. Near weak inversion its gm follows the
* input pair's over the corners, which keeps the second pole in step with the crossover.
xdrive out stage1 vss vss sg13_lv_nmos w=32u l=3u ng=8  ; 8 uA, 8 x xload_d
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
xzero stage1 miller vss rhigh w=0.5u l=4u           ; about 13 kOhm, twice 1/gm of xdrive
xmiller miller out cap_cmim w=20u l=20u             ; 0.6 pF, GBW above 3 MHz at the slow corner
.ends opamp_integrator
