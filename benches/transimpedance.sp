Preamp transimpedance against nominal, each range
.include ../circuits/channel.spice

.param full_scale_na=3 vdd=1.2
.param full_scale={full_scale_na*1e-9}
.param nominal={full_scale_na > 10 ? 10e6 : 100e6}
.param range_level={full_scale_na > 10 ? vdd : 0}

* SUPPLIES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
vrange_source range_source 0 {range_level}
rrange range_source range 1k

* SENSOR
iin 0 iin 0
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

.dc iin {-0.6*full_scale} {0.6*full_scale} {0.1*full_scale}
.meas dc vp_low find v(vp) at={-0.5*full_scale}
.meas dc vp_high find v(vp) at={0.5*full_scale}
.meas dc vp_rest find v(vp) at=0
.meas dc error_pct param='((vp_low - vp_high)/full_scale/nominal - 1)*100'
.end
