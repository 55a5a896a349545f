Channel on transistors converting after power-up
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param full_scale_na=3 input_fs=0.3 vdd=1.2
* At slow vp holds the upper rail for about 200 us after the ramp, and then settles
* with the preamp's 120 us time constant, so no right window is expected before about 900 us.
.param stop_us=1000 max_step_ns=5

* SUPPLY AND REFERENCES
* Every source ramps from 0 V with the supply, so the transient starts from the operating point at
* vdd = 0. The dc values serve only the transimpedance sweep.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcm_source vcm_source 0 dc 0.45 pwl(0 0 10u 0.45)
rcm vcm_source vcm 100
vlow_source low_source 0 dc 0.15 pwl(0 0 10u 0.15)
rlow low_source vdac_lo 100
vhigh_source high_source 0 dc 0.75 pwl(0 0 10u 0.75)
rhigh_ref high_source vdac_hi 100

* REFERENCE DECOUPLING
cvcm vcm 0 100p
cdac_low vdac_lo 0 10p
cdac_high vdac_hi 0 10p
rrange range 0 1k

* CLOCK AND RESET
* The clock starts with the supply up, and rst_n is released after four rising edges.
vclock clock_source 0 pulse(0 {vdd} 10.5u 1n 1n 499n 1u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 14.3u 0 14.31u {vdd})
rreset reset_source rst_n 1k

* SENSOR
* The input comes up with the supply, so the 10 pF sensor starts at exactly 0 V.
iin 0 iin dc {input_fs * full_scale_na * 1e-9} pwl(0 0 10u {input_fs * full_scale_na * 1e-9})
csensor iin 0 10p


* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xdut vdd 0 iin range clk rst_n vcm vdac_lo vdac_hi dout az phase_z phase_n channel

* TRANSIMPEDANCE OF THIS CORNER
.dc iin {-0.5*full_scale_na*1e-9} {0.5001*full_scale_na*1e-9} {full_scale_na*1e-9}

* LENGTH
* vp holds the upper rail until R1 has charged the sensor to vcm. It leaves the rail at 145 us at
* typical, and the rhigh corner puts that near 205 us at slow. The modulator follows about 30 cycles
* later, so the first right 256-cycle window should end near 500 us at slow. 560 us leaves 60 cycles.
.save v(vdd) v(rst_n) v(clk) v(vcm) v(xdut.vp) v(dout)
.tran 5n {stop_us*1e-6} 0 {max_step_ns*1e-9}

.control
set wr_singlescale
set wr_vecnames
run
setplot dc1
wrdata powerup_transfer.dat v(xdut.vp)
setplot tran1
let supply = v(vdd)
let reset = v(rst_n)
let clock = v(clk)
let reference = v(vcm)
let vp = v(xdut.vp)
let bits = v(dout)
wrdata powerup.dat supply reset clock reference vp bits
.endc
.end
