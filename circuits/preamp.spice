.include opamp_preamp.spice

.subckt preamp vdd vss vbp iin sense range vcm vp aux_p aux_n
.param unit_length=82.37u

* AMPLIFIER
* The inverting input is its own port (sense), joined to iin at the pin, so that a testbench can break
* the loop at a gate without touching the network.
xamplifier vdd vss vbp vcm sense vp aux_p aux_n opamp_preamp

* T-NETWORK
* Every leg is built from one rhigh unit strip (w=0.5u, unit_length, about 258 kOhm) so that the
* legs keep their ratios over corners. unit_length sets the transimpedance, and was chosen by simulation.
* layout/preamp.py reads unit_length from the .param line above and draws every unit strip at that length.
xr1_1 iin r1_1 vss rhigh w=0.5u l={unit_length}  ; R1, 18 units, 4.6 MOhm
xr1_2 r1_1 r1_2 vss rhigh w=0.5u l={unit_length}
xr1_3 r1_2 r1_3 vss rhigh w=0.5u l={unit_length}
xr1_4 r1_3 r1_4 vss rhigh w=0.5u l={unit_length}
xr1_5 r1_4 r1_5 vss rhigh w=0.5u l={unit_length}
xr1_6 r1_5 r1_6 vss rhigh w=0.5u l={unit_length}
xr1_7 r1_6 r1_7 vss rhigh w=0.5u l={unit_length}
xr1_8 r1_7 r1_8 vss rhigh w=0.5u l={unit_length}
xr1_9 r1_8 r1_9 vss rhigh w=0.5u l={unit_length}
xr1_10 r1_9 r1_10 vss rhigh w=0.5u l={unit_length}
xr1_11 r1_10 r1_11 vss rhigh w=0.5u l={unit_length}
xr1_12 r1_11 r1_12 vss rhigh w=0.5u l={unit_length}
xr1_13 r1_12 r1_13 vss rhigh w=0.5u l={unit_length}
xr1_14 r1_13 r1_14 vss rhigh w=0.5u l={unit_length}
xr1_15 r1_14 r1_15 vss rhigh w=0.5u l={unit_length}
xr1_16 r1_15 r1_16 vss rhigh w=0.5u l={unit_length}
xr1_17 r1_16 r1_17 vss rhigh w=0.5u l={unit_length}
xr1_18 r1_17 tee vss rhigh w=0.5u l={unit_length}

xr2_1 vp r2_1 vss rhigh w=0.5u l={unit_length}  ; R2, 3 units, 0.77 MOhm
xr2_2 r2_1 r2_2 vss rhigh w=0.5u l={unit_length}
xr2_3 r2_2 tee vss rhigh w=0.5u l={unit_length}

xr3a_1 tee r3a_1 vss rhigh w=0.5u l={unit_length}  ; R3a, 2 units plus the tap's 1.6 units of source resistance
xr3a_2 r3a_1 tap vss rhigh w=0.5u l={unit_length}

* R3b, six units in parallel (43 kOhm), returned to vcm through the range switch
xr3b_1 tee shunt vss rhigh w=0.5u l={unit_length}  ; G = 19.83 in the 100 MOhm range
xr3b_2 tee shunt vss rhigh w=0.5u l={unit_length}
xr3b_3 tee shunt vss rhigh w=0.5u l={unit_length}
xr3b_4 tee shunt vss rhigh w=0.5u l={unit_length}
xr3b_5 tee shunt vss rhigh w=0.5u l={unit_length}
xr3b_6 tee shunt vss rhigh w=0.5u l={unit_length}

* REST-LEVEL TAP
* R3a returns to 0.8 vcm, so vp rests 75 mV (R2/R3a of 0.2 vcm) above vcm in both ranges and full scale
* stays off the rails at the slow corner. The integrator removes the shift again.
xtap_top_1 vcm tap_top_1 vss rhigh w=0.5u l={unit_length}  ; 2 units over 8
xtap_top_2 tap_top_1 tap vss rhigh w=0.5u l={unit_length}
xtap_bottom_1 tap tap_bottom_1 vss rhigh w=0.5u l={unit_length}
xtap_bottom_2 tap_bottom_1 tap_bottom_2 vss rhigh w=0.5u l={unit_length}
xtap_bottom_3 tap_bottom_2 tap_bottom_3 vss rhigh w=0.5u l={unit_length}
xtap_bottom_4 tap_bottom_3 tap_bottom_4 vss rhigh w=0.5u l={unit_length}
xtap_bottom_5 tap_bottom_4 tap_bottom_5 vss rhigh w=0.5u l={unit_length}
xtap_bottom_6 tap_bottom_5 tap_bottom_6 vss rhigh w=0.5u l={unit_length}
xtap_bottom_7 tap_bottom_6 tap_bottom_7 vss rhigh w=0.5u l={unit_length}
xtap_bottom_8 tap_bottom_7 vss vss rhigh w=0.5u l={unit_length}

* RANGE SWITCH
xrange_switch shunt range_n vcm vss sg13_lv_nmos w=10u l=0.13u m=20   ; 40 Ohm at ss -40 C 1.08 V, under 0.1% of R3b
xrange_inverter_p range_n range vdd vdd sg13_lv_pmos w=1u l=0.13u
xrange_inverter_n range_n range vss vss sg13_lv_nmos w=0.5u l=0.13u

* FEEDBACK CAPACITOR
xfeedback iin vp cap_cmim w=23u l=23u   ; 0.8 pF, top plate on the input node; pole 2 kHz at 100 MOhm
.ends preamp
