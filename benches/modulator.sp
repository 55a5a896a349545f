Channel on transistors converting a DC input current
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param full_scale_na=3 input_fs=0 vdd=1.2
.param range_level={full_scale_na > 10 ? vdd : 0}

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
vrange_source range_source 0 {range_level}
rrange range_source range 1k

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} {first_rising} 1n 1n {clock_period/2 - 1n} {clock_period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.3u 0 0.31u {vdd})
rreset reset_source rst_n 1k

* SENSOR
iin 0 iin dc {input_fs * full_scale_na * 1e-9}
csensor iin 0 10p


* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xdut vdd 0 iin range clk rst_n vcm vdac_lo vdac_hi dout az phase_z phase_n channel

* PRESET
* The operating point would leave A2 at a rail, from which vi takes tens of cycles to return.
* vi and the summing node are preset to vcm instead, so that A2 starts in its linear range.
.ic v(xdut.vi)=0.45 v(xdut.xintegrator.vx)=0.45

* TRANSIMPEDANCE OF THIS CORNER
* Two DC points at half of full scale ahead of the transient. The density error is converted to
* input current with this value, because the nominal one reads 1.67 times too small at fast.
.dc iin {-0.5*full_scale_na*1e-9} {0.5001*full_scale_na*1e-9} {full_scale_na*1e-9}

* RUN
* The command that places this deck sets the clock, stop_time (just past the counted window) and
* max_step. KLU factors this channel about 10% faster than the default solver. It is set here and
* not in the configuration, because it breaks .noise.
.option klu
.save v(clk) v(xdut.vi) v(vcm) v(xdut.vp) v(dout)
.tran 5n {stop_time} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
setplot dc1
wrdata modulator_transfer.dat v(xdut.vp)
setplot tran1
let vi = v(xdut.vi)
let vp = v(xdut.vp)
let clock = v(clk)
let reference = v(vcm)
let bits = v(dout)
wrdata modulator.dat clock vi reference vp bits
.endc
.end
