Channel on transistors recovering from an input overload
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param full_scale_na=3 input_fs=0.3 overload_fs=4 vdd=1.2
* At slow vp leaves the lower rail about 45 us after the overload and then settles with the preamp's
* 120 us time constant, so no right window is expected before about 800 us.
.param stop_us=850 max_step_ns=5
.param input_a={input_fs * full_scale_na * 1e-9} overload_a={overload_fs * full_scale_na * 1e-9}

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
vlow_source low_source 0 0.15
rlow low_source vdac_lo 100
vhigh_source high_source 0 0.75
rhigh_ref high_source vdac_hi 100

* REFERENCE DECOUPLING
cvcm vcm 0 100p
cdac_low vdac_lo 0 10p
cdac_high vdac_hi 0 10p
rrange range 0 1k

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.3u 0 0.31u {vdd})
rreset reset_source rst_n 1k

* SENSOR
* Four times full scale from 5 us to 55 us. The ammeter records the input for the end of the overload.
iin 0 input dc {input_a} pwl(0 {input_a} 5u {input_a} 5.01u {overload_a} 55u {overload_a} 55.01u {input_a})
vinput input iin 0
csensor iin 0 10p


* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xdut vdd 0 iin range clk rst_n vcm vdac_lo vdac_hi dout az phase_z phase_n channel

* PRESET
* As in the modulator bench, vi and the summing node start at vcm so that A2 is linear from the start.
.ic v(xdut.vi)=0.45 v(xdut.xintegrator.vx)=0.45

* TRANSIMPEDANCE OF THIS CORNER
.dc iin {-0.5*full_scale_na*1e-9} {0.5001*full_scale_na*1e-9} {full_scale_na*1e-9}

* LENGTH
* At typical vp reaches the lower rail about 45 us into the overload and leaves it 20 us after the
* end, once R1 has discharged the sensor. The rail lies at the edge of the modulator's range, and the
* first window after the overload was right. 48 spare cycles cover a longer discharge at slow.
.save i(vinput) v(clk) v(vcm) v(xdut.vp) v(dout)
.tran 5n {stop_us*1e-6} 0 {max_step_ns*1e-9}

.control
set wr_singlescale
set wr_vecnames
run
setplot dc1
wrdata overload_transfer.dat v(xdut.vp)
setplot tran1
let input = i(vinput)
let clock = v(clk)
let reference = v(vcm)
let vp = v(xdut.vp)
let bits = v(dout)
wrdata overload.dat input clock reference vp bits
.endc
.end
