.subckt bias vdd vss vbp

* MIRROR
xm3 cascode vbp vdd vdd sg13_lv_pmos w=4u l=2u ; same unit as the op-amp mirrors
xm4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u     ; diode carrying the reference current

* BETA MULTIPLIER
* The current follows n VT ln(8) / R. The cascodes hold the drain of m2 near that of m1.
* Without them the current rose 30% per volt of supply and reached 2.2 times typical at the
* fast corner.
xc1 cascode cascode vn vss sg13_lv_nmos w=10u l=2u ; same as m1
xc2 vbp cascode drain vss sg13_lv_nmos w=10u l=2u  ; same as m1
xm1 vn vn vss vss sg13_lv_nmos w=10u l=2u          ; W/L 5, weak inversion at 1 uA
xm2a drain vn vs vss sg13_lv_nmos w=10u l=2u       ; eight units of m1, K = 8
xm2b drain vn vs vss sg13_lv_nmos w=10u l=2u
xm2c drain vn vs vss sg13_lv_nmos w=10u l=2u
xm2d drain vn vs vss sg13_lv_nmos w=10u l=2u
xm2e drain vn vs vss sg13_lv_nmos w=10u l=2u
xm2f drain vn vs vss sg13_lv_nmos w=10u l=2u
xm2g drain vn vs vss sg13_lv_nmos w=10u l=2u
xm2h drain vn vs vss sg13_lv_nmos w=10u l=2u
xr vs vss vss rhigh w=1u l=42.5u                   ; 1 uA at typical

* START-UP
* The pull-downs hold ctl low, and with it the start-up device on, until the mirror copy outruns
* them. ctl then crosses the inverter, hold falls and the pull-downs turn off, so the running
* reference feeds only leakage into the start-up.
* The capacitor keeps ctl low while vdd ramps. Without it a 1 us ramp lifts ctl past the inverter
* before hold comes up, and the start-up never engages.
xstart cascode ctl vdd vdd sg13_lv_pmos w=0.5u l=2u         ; narrow, so it leaks little once shut
xsense ctl vbp vdd vdd sg13_lv_pmos w=4u l=2u               ; 0.5 uA at slow, four times the pull-down
xpull1 ctl hold pull1 vss sg13_lv_nmos w=0.15u l=50u        ; 200 um in all, about 0.12 uA at every corner
xpull2 pull1 hold pull2 vss sg13_lv_nmos w=0.15u l=50u
xpull3 pull2 hold pull3 vss sg13_lv_nmos w=0.15u l=50u
xpull4 pull3 hold vss vss sg13_lv_nmos w=0.15u l=50u
xinvp hold ctl vdd vdd sg13_lv_pmos w=0.5u l=1u             ; small, to load ctl little
xinvn hold ctl vss vss sg13_lv_nmos w=0.5u l=1u
xkeep ctl vss cap_cmim w=10u l=10u                          ; 150 fF, several times the gates on ctl

.ends bias
