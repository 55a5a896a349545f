Preamp loop gain and bandwidth with the 10 pF source
.include ../circuits/channel.spice

.param full_scale_na=3 vdd=1.2
.param range_level={full_scale_na > 10 ? vdd : 0}

* SUPPLIES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
vrange_source range_source 0 {range_level}
rrange range_source range 1k

* SENSOR
iin 0 iin dc 0 ac 1
csensor iin 0 10p

* LOOP PROBE
* The loop is broken at the gate of the amplifier's inverting input, which loads the probe with a
* few hundred fF against the 10 pF of the sensor, so a voltage injection alone is exact enough.
vprobe sense iin dc 0 ac 0

* PREAMP WITH ITS LOAD
xbias vdd 0 vbp bias

* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xpreamp vdd 0 vbp iin sense range vcm vp aux_p aux_n preamp
xnulling vdd 0 vbp vcm iin az phase_z phase_n aux_p aux_n nulling
xrin vp vcm 0 rhigh w=0.5u l=1150u

.control
set wr_singlescale
set wr_vecnames

* TRANSIMPEDANCE
ac dec 40 1 100meg
let transimpedance_db = db(v(vp))
let target = transimpedance_db[0] - 3
meas ac bandwidth_hz when transimpedance_db=target fall=1
let dc_transimpedance_mohm = mag(v(vp)[0]) / 1e6
print dc_transimpedance_mohm

* LOOP GAIN
alter @iin[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 40 1 100meg
let loop = -v(iin) / v(sense)
wrdata closed_loop.dat loop
.endc
.end
