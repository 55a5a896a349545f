Preamp input-referred noise on the 3 nA range
.include ../circuits/channel.spice

.param vdd=1.2

* SUPPLIES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
rrange range 0 1k
vdac vdac_source 0 0.45
rdac vdac_source vd 1k

* SENSOR
iin 0 iin dc 0 ac 1
csensor iin 0 10p

* PREAMP INTO THE INTEGRATOR
xbias vdd 0 vbp bias
xpreamp vdd 0 vbp iin iin range vcm vp preamp
xintegrator vdd 0 vbp vp vd vcm vi integrator

* ngspice's noise of a clocked loop is not simulated; this .noise of the preamp at its rest point
* is an estimate. A2 rails at DC here, which leaves the preamp's own noise unchanged.
.noise v(vp) iin dec 20 10 1k 1

.control
run
setplot noise2
let input_pa_rms = inoise_total * 1e12
print input_pa_rms

* R1'S SHARE
* The summary points of .noise keep each device's density, which shows the rhigh units making noise.
setplot noise1
let r1_density = onoise_n.xpreamp.xr1_1.nr1^2 + onoise_n.xpreamp.xr1_2.nr1^2 + onoise_n.xpreamp.xr1_3.nr1^2 + onoise_n.xpreamp.xr1_4.nr1^2 + onoise_n.xpreamp.xr1_5.nr1^2 + onoise_n.xpreamp.xr1_6.nr1^2
let r1_density = r1_density + onoise_n.xpreamp.xr1_7.nr1^2 + onoise_n.xpreamp.xr1_8.nr1^2 + onoise_n.xpreamp.xr1_9.nr1^2 + onoise_n.xpreamp.xr1_10.nr1^2 + onoise_n.xpreamp.xr1_11.nr1^2 + onoise_n.xpreamp.xr1_12.nr1^2
let r1_density = r1_density + onoise_n.xpreamp.xr1_13.nr1^2 + onoise_n.xpreamp.xr1_14.nr1^2 + onoise_n.xpreamp.xr1_15.nr1^2 + onoise_n.xpreamp.xr1_16.nr1^2 + onoise_n.xpreamp.xr1_17.nr1^2 + onoise_n.xpreamp.xr1_18.nr1^2
let r1_share_pct = 100 * mean(r1_density / onoise_spectrum^2)
print r1_share_pct
.endc
.end
