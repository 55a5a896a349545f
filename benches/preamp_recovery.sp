Preamp power-up and overload recovery
.include ../circuits/channel.spice

.param full_scale_na=3 vdd=1.2 input_fs=0.3 overload_fs=4
.param full_scale={full_scale_na*1e-9}
.param input_a={input_fs*full_scale} overload_a={overload_fs*full_scale}
.param range_level={full_scale_na > 10 ? vdd : 0}

* LENGTH
* At slow on the 3 nA range vp holds the upper rail until 230 us and is within 1% of full scale at
* 840 us, then leaves the lower rail 125 us after the overload ends and is within 1% at 2360 us.
* Each part keeps about five closed-loop time constants (112 us) after that, and the last 100 us of
* each give its final reading.
.param overload_us=1500 overload_length_us=200 stop_us=3000 max_step_us=1
.param overload_end_us={overload_us + overload_length_us}

* SUPPLIES
* Every source ramps from 0 V with the supply, so the transient starts from the operating point at
* vdd = 0 with the sensor and every node at 0 V. The dc values serve only the transimpedance sweep.
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
vcm_source vcm_source 0 dc 0.45 pwl(0 0 10u 0.45)
rcm vcm_source vcm 100
vrange_source range_source 0 dc {range_level} pwl(0 0 10u {range_level})
rrange range_source range 1k

* SENSOR
* The overload is held 200 us, about four times the time constant of the sensor on R1, so the sensor
* is close to where a held overload leaves it. The ammeter records the input for the two events.
iin 0 input dc {input_a} pwl(0 0 10u {input_a} {overload_us*1e-6} {input_a} {overload_us*1e-6 + 10n} {overload_a}
+ {overload_end_us*1e-6} {overload_a} {overload_end_us*1e-6 + 10n} {input_a})
vinput input iin 0
csensor iin 0 10p

* PREAMP WITH ITS LOAD
xbias vdd 0 vbp bias

* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xpreamp vdd 0 vbp iin iin range vcm vp aux_p aux_n preamp
xnulling vdd 0 vbp vcm iin az phase_z phase_n aux_p aux_n nulling
xrin vp vcm 0 rhigh w=0.5u l=1150u

* TRANSIMPEDANCE OF THIS CORNER
.dc iin {-0.5*full_scale} {0.5001*full_scale} {0.1*full_scale}

.save v(vdd) i(vinput) v(vp) v(iin)
.tran 10n {stop_us*1e-6} 0 {max_step_us*1e-6}

.control
set wr_singlescale
set wr_vecnames
run
setplot dc1
wrdata preamp_recovery_transfer.dat v(vp)
setplot tran1
let supply = v(vdd)
let input = i(vinput)
let vp = v(vp)
let sensor = v(iin)
wrdata preamp_recovery.dat supply input vp sensor

* COST
rusage time tranpoints
.endc
.end
