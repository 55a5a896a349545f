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

* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xpreamp vdd 0 vbp iin iin range vcm vp aux_p aux_n preamp
xnulling vdd 0 vbp vcm iin az phase_z phase_n aux_p aux_n nulling
xintegrator vdd 0 vbp vp vd vcm vi integrator

* ngspice's noise of a clocked loop is not simulated; this .noise of the preamp at its rest point
* is an estimate. A2 rails at DC here, which leaves the preamp's own noise unchanged.
.noise v(vp) iin dec 20 10 1k 1

.control
run
setplot noise2
let input_pa_rms = inoise_total * 1e12
print input_pa_rms

* RESISTOR SHARE
* The device densities of the summary points go to a file, and the post script sums the preamp's
* rhigh units, which shows that the resistors make noise in this estimate.
setplot noise1
set filetype=ascii
write noise_devices.raw
.endc
.end
