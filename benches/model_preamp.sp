Preamp transfer, pole and noise for the modulator model
.include ../circuits/bias.spice
.include ../circuits/preamp.spice
.include ../circuits/integrator.spice

.param range_level={full_scale_na > 10 ? vdd : 0}
.csparam full_scale={full_scale_na*1e-9}

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 {vcm_level}
rcm vcm_source vcm 100
vrange_source range_source 0 {range_level}
rrange range_source range 1k
vdac vdac_source 0 {vcm_level}
rdac vdac_source vd 1k

* SENSOR
iin 0 iin dc 0 ac 1
csensor iin 0 10p

* PREAMP INTO THE INTEGRATOR
xbias vdd 0 vbp bias

* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xpreamp vdd 0 vbp iin iin range vcm vp aux_p aux_n preamp
xnulling vdd 0 vbp vcm iin az phase_z phase_n aux_p aux_n nulling
xintegrator vdd 0 vbp vp vd vcm vi integrator

* DC SERVO ACROSS CINT
* The inductor closes A2 around Cint at DC only, so vx sits at vcm and Rin loads vp as it does while
* converting. Without it A2 rails, which moves vp at its own rails by about 1 mV.
lservo vi xintegrator.vx 1e12

* PARKED NULLING AMPLIFIER
* With az = 0 the nulling amplifier's output and probe are held by nothing but high-gain devices, and
* at slow on the 3 nA range the AC operating point failed without these starting values.
.nodeset v(xnulling.null_out)=0.45 v(xnulling.probe)=0.45

.control
set wr_singlescale
set wr_vecnames

* TRANSFER TO FOUR TIMES FULL SCALE
let sweep_low = -4 * full_scale
let sweep_high = 4 * full_scale
let sweep_step = full_scale / 20
dc iin $&sweep_low $&sweep_high $&sweep_step
wrdata model_preamp_dc.dat v(vp)

* TRANSIMPEDANCE AGAINST FREQUENCY
ac dec 40 1 1meg
let transimpedance = mag(v(vp))
wrdata model_preamp_ac.dat transimpedance

* INPUT NOISE, 10 HZ TO 1 KHZ
noise v(vp) iin dec 20 10 1k 1
let noise_total_a = inoise_total
print noise_total_a
setplot noise1
let noise_band_hz = frequency[length(frequency) - 1] - frequency[0]
print noise_band_hz
.endc
.end
