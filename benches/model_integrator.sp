Integrator time constants, null and limits, and DAC levels for the modulator model
.include ../circuits/bias.spice
.include ../circuits/integrator.spice
.include ../circuits/dac.spice

.csparam supply={vdd}

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 {vcm_level}
rcm vcm_source vcm 100
vlow_source low_source 0 0.15
rlow low_source vdac_lo 100
vhigh_source high_source 0 0.75
rhigh_ref high_source vdac_hi 100

* INTEGRATOR INPUTS
vvp vp_source 0 dc {vcm_level + shift_level} ac 1
rvp vp_source vp 5k
vvd vd_source 0 dc {vcm_level} ac 0
rvd vd_source vd 1k

xbias vdd 0 vbp bias

* INTEGRATOR WITH A DC SERVO
* The inductor closes A2 around Cint at DC only, so A2 sits in its linear range for the AC runs.
xservoed vdd 0 vbp vp vd vcm vi_servoed integrator
lservo vi_servoed xservoed.vx 1e12

* OPEN INTEGRATOR
xopen vdd 0 vbp vp vd vcm vi integrator

* DAC AT EACH LEVEL INTO RDAC
vlogic_low logic_low_source 0 0
rlogic_low logic_low_source logic_low 1k
vlogic_high logic_high_source 0 {vdd}
rlogic_high logic_high_source logic_high 1k
xdac_low vdd 0 logic_low logic_high vdac_lo vdac_hi vd_low dac
xdac_high vdd 0 logic_high logic_low vdac_lo vdac_hi vd_high dac
xrdac_low vd_low dac_return 0 rhigh w=0.5u l=617u
xrdac_high vd_high dac_return 0 rhigh w=0.5u l=617u
vdac_return dac_return_source 0 {vcm_level}
rdac_return dac_return_source dac_return 1

.control
set wr_singlescale
set wr_vecnames

* DAC LEVELS
op
let vd_low_v = v(vd_low)
let vd_high_v = v(vd_high)
print vd_low_v
print vd_high_v

* TIME CONSTANTS AT 10 KHZ
ac lin 1 10k 10k
let rin_cint = 1 / (2 * pi * real(frequency) * mag(v(vi_servoed) / v(vp)))
print rin_cint
alter @vvp[acmag] = 0
alter @vvd[acmag] = 1
ac lin 1 10k 10k
let rdac_cint = 1 / (2 * pi * real(frequency) * mag(v(vi_servoed) / v(vd)))
print rdac_cint

* NULL AND OUTPUT LIMITS
* A2 is open loop here, so vi swings from rail to rail within a few millivolts of vp. The coarse sweep
* finds the crossing and the limits, and a 10 uV sweep around the crossing resolves its slope.
dc vvp 0 $&supply 5m
wrdata model_integrator_wide.dat v(vp) v(vi) v(vcm)
meas dc coarse_null when v(vi)=v(vcm) cross=1
let fine_low = coarse_null - 5m
let fine_high = coarse_null + 5m
dc vvp $&fine_low $&fine_high 10u
wrdata model_integrator_fine.dat v(vp) v(vi) v(vcm)
.endc
.end
