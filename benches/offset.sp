Input-referred offset of preamp and integrator, DAC levels at vcm
.include ../circuits/channel.spice

.param vdd=1.2

* SUPPLIES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
rrange range 0 1k

* DAC AT MID-SCALE
* Both DAC levels sit at vcm, so the converted value is mid-scale and A2's output crosses vcm at the
* input current that nulls every offset of the chain.
vdac vdac_source 0 0.45
rdac vdac_source vd 1k

* SENSOR
iin 0 iin 0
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

* NULL SEARCH
* A 20 pA sweep over the whole span brackets the crossing, and a 0.5 pA sweep reads the null. One
* fine sweep over the span took 6,001 points, a quarter of a minute a sample on the extracted
* integrator. The fine sweep starts 200 pA below the crossing, where A2 still sits at its rail: one
* sample started 40 pA below it found its operating point only through the transient fallback.
.control
dc iin -1.5n 1.5n 20p
meas dc coarse_current when v(vi)=v(vcm) cross=1
let low = coarse_current - 200p
let high = coarse_current + 40p
dc iin $&low $&high 0.5p
meas dc null_current when v(vi)=v(vcm) cross=1
let input_pa = null_current * 1e12
print input_pa
.endc
.end
