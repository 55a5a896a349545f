.subckt bias vdd vss vbp
.param strip_length=4.765u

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

* The resistor is four unit strips in series, at the 0.5 um width of the channel's other rhigh
* strips. strip_length keeps the 63.0 kOhm of the single 1u x 42.5u strip it replaces, and with it
* 1.00 uA at typical. The heads are a larger share of a short strip, so the current spreads a little
* less over corners (0.517 uA at slow and 2.013 uA at fast, against 0.515 and 2.028 uA).
* layout/bias.py draws every strip at this length.
xr1 vs resistor_1 vss rhigh w=0.5u l={strip_length}
xr2 resistor_2 resistor_1 vss rhigh w=0.5u l={strip_length}
xr3 resistor_2 resistor_3 vss rhigh w=0.5u l={strip_length}
xr4 vss resistor_3 vss rhigh w=0.5u l={strip_length}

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
