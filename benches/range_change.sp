Channel on transistors switching range while converting
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param input_na=0.9 vdd=1.2
.param stop_us=290 max_step_ns=5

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

* RANGE
* The transient starts on the 3 nA range and switches to 30 nA at 10.25 us, between clock edges.
* The dc value holds the 30 nA range for the transimpedance sweep.
vrange_source range_source 0 dc {vdd} pwl(0 0 10.25u 0 10.26u {vdd})
rrange range_source range 1k

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.3u 0 0.31u {vdd})
rreset reset_source rst_n 1k

* SENSOR
iin 0 iin dc {input_na * 1e-9}
csensor iin 0 10p


* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xdut vdd 0 iin range clk rst_n vcm vdac_lo vdac_hi dout az phase_z phase_n channel

* PRESET
* As in the modulator bench, vi and the summing node start at vcm so that A2 is linear from the start.
.ic v(xdut.vi)=0.45 v(xdut.xintegrator.vx)=0.45

* TRANSIMPEDANCE OF THE 30 NA RANGE
.dc iin -15n 15.01n 30n

* LENGTH
* Ten cycles of conversion ahead of the edge, 256 cycles of window and 24 spare cycles. vp moves by
* only 81 mV with a time constant of 8 us on the 30 nA range, so the modulator never leaves its range.
.save v(range) v(clk) v(vcm) v(xdut.vp) v(dout)
.tran 5n {stop_us*1e-6} 0 {max_step_ns*1e-9}

.control
set wr_singlescale
set wr_vecnames
run
setplot dc1
wrdata range_change_transfer.dat v(xdut.vp)
setplot tran1
let range = v(range)
let clock = v(clk)
let reference = v(vcm)
let vp = v(xdut.vp)
let bits = v(dout)
wrdata range_change.dat range clock reference vp bits
.endc
.end
