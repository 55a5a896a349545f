Bias start-up on a supply ramp
.include ../circuits/channel.spice

* SUPPLY
vsupply supply 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rsupply supply vdd 100

* REFERENCE
xbias vdd 0 vbp bias

* VBP LOAD
* 24 unit gates, as many as the op-amps hang on vbp. Drains are tied to vdd, which gives each
* gate at least the capacitance of an op-amp tail in saturation.
xload1 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload2 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload3 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload4 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload5 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload6 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload7 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload8 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload9 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload10 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload11 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload12 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload13 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload14 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload15 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload16 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload17 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload18 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload19 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload20 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload21 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload22 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload23 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xload24 vdd vbp vdd vdd sg13_lv_pmos w=4u l=2u
xwire vbp 0 cparasitic c=100f

* MIRRORED CURRENT
xmirror mirror vbp vdd vdd sg13_lv_pmos w=4u l=2u
vsense mirror hold 0
rhold hold_source hold 1k
vhold hold_source 0 0.45

* START-UP REPLICAS
* An extracted bias renumbers its devices, so the three start-up PMOS on vdd cannot be probed by
* name. Each is copied here with its terminals held by ideal followers at the voltages of its own
* nets, and its current is read from the follower on its drain. The followers load nothing inside
* the bias, and the copies must keep the sizes of circuits/bias.spice. On the schematic the copies
* gave startup_leak_pct within 5% of the devices' own currents at all three corners.
ereplica_vdd replica_vdd 0 vdd 0 1
ereplica_ctl replica_ctl 0 xbias.ctl 0 1
ereplica_vbp replica_vbp 0 vbp 0 1
ereplica_start replica_cascode 0 xbias.cascode 0 1
ereplica_sense replica_sense 0 xbias.ctl 0 1
ereplica_inverter replica_hold 0 xbias.hold 0 1
xstart_replica replica_cascode replica_ctl replica_vdd replica_vdd sg13_lv_pmos w=0.5u l=2u
xsense_replica replica_sense replica_vbp replica_vdd replica_vdd sg13_lv_pmos w=4u l=2u
xinverter_replica replica_hold replica_ctl replica_vdd replica_vdd sg13_lv_pmos w=0.5u l=1u

.save v(vdd) i(vsense) i(vsupply)
.save i(ereplica_start) i(ereplica_sense) i(ereplica_inverter)
.tran {min(ramp_us*2e-8, 5e-7)} {ramp_us*1e-6 + 400e-6} 0 {min(ramp_us*2e-8, 5e-7)}

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(vdd) i(vsense)

* SETTLED VALUES
let last = length(time) - 1
let supply_final = v(vdd)[last]
let bias_final = i(vsense)[last]
let own_final = -i(vsupply)[last] - bias_final
let bias_ua = bias_final * 1e6
let bias_supply_ua = own_final * 1e6

* START-UP LEAK
* Every start-up path draws its current through one of the three PMOS on vdd, so their sum is the
* whole start-up current. Magnitudes are summed so that a leak in either direction counts.
let start_final = abs(i(ereplica_start)[last])
let sense_final = abs(i(ereplica_sense)[last])
let inverter_final = abs(i(ereplica_inverter)[last])
let startup_leak_pct = 100 * (start_final + sense_final + inverter_final) / bias_final
print bias_ua bias_supply_ua startup_leak_pct

.endc

.end
