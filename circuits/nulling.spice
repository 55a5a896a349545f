.subckt nulling_amplifier vdd vss vbp vcm probe zero_p zero_n null_out

* MAIN INPUT
* One stage with cascodes, so that its output node is small and each storage capacitor is its
* load. A two-stage amplifier took its 4 pF Miller capacitor from one phase into the other and
* kicked A1's correction by about 1 mV at the start of every phase N.
* The probe input is the only gate that reaches sense, so it is kept small: its gate current at
* 105 C is about 1 pA per um2, and its offset is nulled in phase Z.
xtail tail vbp vdd vdd sg13_lv_pmos w=1u l=2u                     ; a quarter bias unit, 0.25 uA
xreference reference_drain vcm tail tail sg13_lv_pmos w=4u l=1u   ; non-inverting input, weak inversion
xprobe probe_drain probe tail tail sg13_lv_pmos w=4u l=1u         ; inverting input, on sense in phase N
xcascode_reference left cascode_gate reference_drain vdd sg13_lv_pmos w=4u l=1u
xcascode_probe null_out cascode_gate probe_drain vdd sg13_lv_pmos w=4u l=1u
xmirror_cascode_left left mirror_cascode_gate mirror_left vss sg13_lv_nmos w=2u l=4u
xmirror_cascode_out null_out mirror_cascode_gate mirror_out vss sg13_lv_nmos w=2u l=4u
xmirror_diode mirror_left left vss vss sg13_lv_nmos w=2u l=16u    ; gate on the cascode's drain, wide swing
xmirror_out mirror_out left vss vss sg13_lv_nmos w=2u l=16u       ; twin of xmirror_diode

* AUXILIARY INPUT
* Half the main pair's gm. The loop of phase Z then closes near 70 kHz, which holds down the noise
* that it samples.
xzero_tail zero_tail vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; 0.125 uA
xzero_p reference_drain zero_p zero_tail zero_tail sg13_lv_pmos w=4u l=1u ; non-inverting, held at vcm
xzero_n probe_drain zero_n zero_tail zero_tail sg13_lv_pmos w=4u l=1u     ; inverting, stores the null

* CASCODE BIAS
* A replica of the input pair at its current density, 0.08 V of rhigh below its source, and a
* replica of the cascode give the cascode gate, so the pair keeps about 0.15 V across it. With
* 0.2 V the cascodes had 66 mV left at vcm and the gain was 72.
xreplica_source replica_tail vbp vdd vdd sg13_lv_pmos w=4u l=2u   ; one bias unit, 1 uA
xreplica vss vcm replica_tail replica_tail sg13_lv_pmos w=16u l=1u ; 0.5 uA, the pair's density
xreplica_drop replica_tail replica_drop vss rhigh w=0.5u l=60u    ; 0.08 V at 0.5 uA
xreplica_cascode replica_drop cascode_gate cascode_gate vdd sg13_lv_pmos w=16u l=1u
xreplica_sink cascode_gate left vss vss sg13_lv_nmos w=5.3u l=16u ; 0.5 uA off the mirror

* MIRROR CASCODE BIAS
* The halo implants leave even a 16 um NMOS with an Early voltage of a few volts, so the mirror is
* cascoded too. Its diode stands on 0.12 V of rhigh, which the mirror keeps across its lower devices.
xmirror_bias_source mirror_cascode_gate vbp vdd vdd sg13_lv_pmos w=2u l=2u ; 0.5 uA
xmirror_bias_diode mirror_cascode_gate mirror_cascode_gate mirror_bias_drop vss sg13_lv_nmos w=5.3u l=4u
xmirror_bias_drop mirror_bias_drop vss vss rhigh w=0.5u l=88u     ; 0.12 V at 0.5 uA
.ends nulling_amplifier

.subckt nulling vdd vss vbp vcm sense az phase_z phase_n aux_p aux_n

xamplifier vdd vss vbp vcm probe zero_p zero_n null_out nulling_amplifier

* STORAGE
* Each store is a pair: the second capacitor and its switch take the same charge and leakage.
xcz zero_n vss cap_cmim w=51.6u l=51.6u                           ; 4 pF
xcz_match zero_p vss cap_cmim w=51.6u l=51.6u                     ; twin of xcz
xcn aux_p vss cap_cmim w=51.6u l=51.6u                            ; 4 pF, A1's correction
xcn_match aux_n vss cap_cmim w=51.6u l=51.6u                      ; twin of xcn

* PHASE DRIVERS
xz_inv_p phase_z_n phase_z vdd vdd sg13_lv_pmos w=1u l=0.13u
xz_inv_n phase_z_n phase_z vss vss sg13_lv_nmos w=0.5u l=0.13u
xn_inv_p phase_n_n phase_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_inv_n phase_n_n phase_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xaz_inv_p az_n az vdd vdd sg13_lv_pmos w=1u l=0.13u
xaz_inv_n az_n az vss vss sg13_lv_nmos w=0.5u l=0.13u

* PROBE SWITCHES
* Both are single minimum NMOS devices without dummies, because every leakage on the probe reaches
* sense in phase N. A PMOS half leaked from its n-well, and a dummy or a wider switch from its
* inverted gate: at ff 105 C the transmission gate with dummies left 4.6 fC in sense each period,
* where these leave 0.12 fC. Their channel charge goes in at one edge and comes back at the other.
* The probe returns to vcm at the end of phase N, not at the start of Z. Left floating through the
* gap, it took up the switches' charge and sent the amplifier's output into the next phase 28 mV off.
xsense_n probe phase_n sense vss sg13_lv_nmos w=0.15u l=0.13u
xshort_n probe phase_n_n vcm vss sg13_lv_nmos w=0.15u l=0.13u

* PHASE Z STORE
xstore_z_n null_out phase_z zero_n vss sg13_lv_nmos w=0.5u l=0.25u
xstore_z_p null_out phase_z_n zero_n vdd sg13_lv_pmos w=0.5u l=0.25u
xstore_z_dummy_n zero_n phase_z_n zero_n vss sg13_lv_nmos w=0.25u l=0.25u
xstore_z_dummy_p zero_n phase_z zero_n vdd sg13_lv_pmos w=0.25u l=0.25u
xmatch_z_n vcm phase_z zero_p vss sg13_lv_nmos w=0.5u l=0.25u
xmatch_z_p vcm phase_z_n zero_p vdd sg13_lv_pmos w=0.5u l=0.25u
xmatch_z_dummy_n zero_p phase_z_n zero_p vss sg13_lv_nmos w=0.25u l=0.25u
xmatch_z_dummy_p zero_p phase_z zero_p vdd sg13_lv_pmos w=0.25u l=0.25u

* PHASE N STORE
xstore_n_n null_out phase_n aux_p vss sg13_lv_nmos w=0.5u l=0.25u
xstore_n_p null_out phase_n_n aux_p vdd sg13_lv_pmos w=0.5u l=0.25u
xstore_n_dummy_n aux_p phase_n_n aux_p vss sg13_lv_nmos w=0.25u l=0.25u
xstore_n_dummy_p aux_p phase_n aux_p vdd sg13_lv_pmos w=0.25u l=0.25u
xmatch_n_n vcm phase_n aux_n vss sg13_lv_nmos w=0.5u l=0.25u
xmatch_n_p vcm phase_n_n aux_n vdd sg13_lv_pmos w=0.5u l=0.25u
xmatch_n_dummy_n aux_n phase_n_n aux_n vss sg13_lv_nmos w=0.25u l=0.25u
xmatch_n_dummy_p aux_n phase_n aux_n vdd sg13_lv_pmos w=0.25u l=0.25u

* PARK
* With az = 0 every store and both of A1's auxiliary gates sit on vcm.
xpark_zero_n_n zero_n az_n vcm vss sg13_lv_nmos w=0.5u l=0.25u
xpark_zero_n_p zero_n az vcm vdd sg13_lv_pmos w=0.5u l=0.25u
xpark_zero_p_n zero_p az_n vcm vss sg13_lv_nmos w=0.5u l=0.25u
xpark_zero_p_p zero_p az vcm vdd sg13_lv_pmos w=0.5u l=0.25u
xpark_aux_p_n aux_p az_n vcm vss sg13_lv_nmos w=0.5u l=0.25u
xpark_aux_p_p aux_p az vcm vdd sg13_lv_pmos w=0.5u l=0.25u
xpark_aux_n_n aux_n az_n vcm vss sg13_lv_nmos w=0.5u l=0.25u
xpark_aux_n_p aux_n az vcm vdd sg13_lv_pmos w=0.5u l=0.25u
.ends nulling
