.subckt opamp_preamp vdd vss vbp inp inn out

* TAIL
xtail tail vbp vdd vdd sg13_lv_pmos w=4u l=2u m=2               ; two bias units, 2 uA

* INPUT PAIR
* The n-well of the pair is tied to its common source, so the body effect leaves the cold headroom alone.
xinput_n mirror_top inn tail tail sg13_lv_pmos w=40u l=4u      ; weak inversion, 160 um2 for 0.17 mV sigma(Vt)
xinput_p stage1 inp tail tail sg13_lv_pmos w=40u l=4u          ; twin of xinput_n

* LOAD MIRROR
xload_n mirror_low mirror_top vss vss sg13_lv_nmos w=4u l=16u  ; W/L 1/4 keeps gm low against the pair, 64 um2
xload_p stage1_low mirror_top vss vss sg13_lv_nmos w=4u l=16u  ; twin of xload_n
xcascode_n mirror_top cascode_bias mirror_low vss sg13_lv_nmos w=8u l=1u  ; weak inversion, small Vgs for headroom
xcascode_p stage1 cascode_bias stage1_low vss sg13_lv_nmos w=8u l=1u      ; lifts the halo-limited NMOS output resistance

* CASCODE BIAS
* A replica of the mirror device sets its Vgs, and the drop across rhigh adds the mirror's Vds. The
* drop follows the bias current, which keeps the cascode out of triode at ff 105 C, where the long
* NMOS threshold falls to 0.09 V.
xcascode_source cascode_bias vbp vdd vdd sg13_lv_pmos w=4u l=2u            ; one bias unit
xcascode_drop cascode_bias cascode_diode vss rhigh w=0.5u l=24u            ; 85 kOhm, 85 mV at typical
xcascode_diode cascode_diode cascode_diode vss vss sg13_lv_nmos w=4u l=16u ; replica of xload_n

* SECOND STAGE
xdriver out stage1 vss vss sg13_lv_nmos w=4u l=16u m=4         ; mirror density, so the systematic offset cancels
xsource out vbp vdd vdd sg13_lv_pmos w=4u l=2u m=4              ; four bias units, 4 uA

* COMPENSATION
xmiller stage1 out cap_cmim w=31u l=31u                          ; 1.45 pF
.ends opamp_preamp
