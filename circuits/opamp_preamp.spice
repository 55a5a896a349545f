.subckt opamp_preamp vdd vss vbp inp inn out aux_p aux_n

* TAIL AND INPUT PAIR
* The n-well of the pair is tied to its common source, so the body effect leaves the cold headroom alone.
xtail tail vbp vdd vdd sg13_lv_pmos w=4u l=2u m=2               ; two bias units, 2 uA
xinput_n fold_n inn tail tail sg13_lv_pmos w=16u l=2u           ; weak inversion; 32 um2 keeps its gate current near 10 pA at 105 C
xinput_p fold_p inp tail tail sg13_lv_pmos w=16u l=2u           ; twin of xinput_n

* AUXILIARY PAIR
* The nulling amplifier trims A1 through this pair. With az = 0 both gates sit on vcm, and its own
* mismatch reaches A1's input divided by the gm ratio.
xaux_tail aux_tail vbp vdd vdd sg13_lv_pmos w=2.4u l=2u         ; 0.6 uA
xaux_n fold_n aux_n aux_tail aux_tail sg13_lv_pmos w=8u l=4u    ; gm 0.3 of the main pair's
xaux_p fold_p aux_p aux_tail aux_tail sg13_lv_pmos w=8u l=4u    ; twin of xaux_n

* FOLDING SINKS
xsink_n fold_n sink_gate vss vss sg13_lv_nmos w=12.4u l=48u     ; 1.55 uA, the pairs' 1.3 uA and the cascode's 0.25 uA
xsink_p fold_p sink_gate vss vss sg13_lv_nmos w=12.4u l=48u     ; twin of xsink_n

* NMOS CASCODES
xcascode_n mirror cascode_gate fold_n vss sg13_lv_nmos w=4u l=8u   ; weak inversion at the 0.3 uA left after folding
xcascode_p stage1 cascode_gate fold_p vss sg13_lv_nmos w=4u l=8u   ; twin of xcascode_n

* PMOS CASCODE MIRROR
xmirror_n mirror_drain mirror vdd vdd sg13_lv_pmos w=2u l=6u                    ; strong inversion, 0.45 V Vsg at ff 105 C
xmirror_p stage1_drain mirror vdd vdd sg13_lv_pmos w=2u l=6u                    ; twin of xmirror_n
xpcascode_n mirror pcascode_gate mirror_drain vdd sg13_lv_pmos w=4u l=1u        ; weak inversion, small Vsd
xpcascode_p stage1 pcascode_gate stage1_drain vdd sg13_lv_pmos w=4u l=1u        ; twin of xpcascode_n

* SINK BIAS
xsink_source sink_gate vbp vdd vdd sg13_lv_pmos w=4u l=2u       ; one bias unit
xsink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=8u l=48u ; the sinks are 1.55 times it

* NMOS CASCODE BIAS
* The replica stands on rhigh, so the fold nodes settle at the drop across it, which follows the bias
* current. The drop grows at ff 105 C, where the long sinks need the most, and shrinks at ss -40 C, where
* the headroom is short.
xcascode_source cascode_gate vbp vdd vdd sg13_lv_pmos w=4u l=2u                   ; one bias unit
xcascode_diode cascode_gate cascode_gate cascode_drop vss sg13_lv_nmos w=4u l=8u m=3 ; cascode density at 1 uA
xcascode_drop cascode_drop vss vss rhigh w=0.5u l=92u                             ; 0.3 V at typical

* PMOS CASCODE BIAS
* Same scheme upside down: the mirror keeps the drop across xpcascode_drop as its Vsd.
xpcascode_sink pcascode_gate load_gate vss vss sg13_lv_nmos w=4u l=16u                ; 1 uA
xpcascode_diode pcascode_gate pcascode_gate pcascode_drop vdd sg13_lv_pmos w=4u l=1u m=3 ; cascode density at 1 uA
xpcascode_drop vdd pcascode_drop vss rhigh w=0.5u l=56u                               ; 0.2 V at typical

* SECOND STAGE
* The driver is built from small mirror units, because its gate leakage loads stage1 (9 nS for
* 200 um2 at ff 105 C). It runs below the mirror's current density, which lifts stage1 by about 60 mV
* so that xcascode_p stays saturated at ss 1.08 V 105 C.
xload_source load_gate vbp vdd vdd sg13_lv_pmos w=4u l=2u       ; one bias unit
xload_diode load_gate load_gate vss vss sg13_lv_nmos w=4u l=16u ; L = 16u saturates by 0.3 V at ff 105 C
xdriver out stage1 vdd vdd sg13_lv_pmos w=2u l=6u m=16          ; sixteen mirror units, 3 uA, 192 um2
xload out load_gate vss vss sg13_lv_nmos w=4u l=16u m=3         ; three load units, 3 uA

* COMPENSATION
xzero stage1 miller vss rhigh w=0.5u l=27u                      ; 88 kOhm, above 1/gm of the driver at every corner
xmiller miller out cap_cmim w=31u l=31u                         ; 1.45 pF
.ends opamp_preamp
