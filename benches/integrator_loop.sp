Integrator loop gain at the converting operating point
.include ../circuits/channel.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* REFERENCE AND PROBE
* The probe rides on vcm, which is A2's non-inverting input. The loop gain is read at A2's
* differential input as v(vx) / (v(vcm) - v(vx)), so no node inside the block is opened.
vvcm vcm_source 0 dc 0.45 ac 1
rvcm vcm_source vcm 1k

* INPUTS AT REST
vvp vp_source 0 {0.45 * 1.1667}  ; preamp rest level, vcm plus the shift
rvp vp_source vp 5k
vvd vd_source 0 0.45  ; DAC mid level
rvd vd_source vd 1k

* CLOCK
* The comparator is held in reset, a state that the operating point finds without a latch decision.
vclk clk_source 0 0
rclk clk_source clk 1k

* DEVICES UNDER TEST
xbias vdd 0 vbp bias
xint vdd 0 vbp vp vd vcm vi integrator
xcomparator vdd 0 clk vi vcm decision decision_n comparator

* DC SERVO ACROSS CINT
* The inductor ties vi to the summing node at DC, so A2 settles in its linear range as it does
* while converting. Its impedance at 10 Hz, where the sweep starts, is 8000 times that of Cint.
lservo vi xint.vx 1e12

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vi_op = v(vi)
print vi_op
if (vi_op lt 0.15) or (vi_op gt 0.75)
  echo "Error: A2 is outside its converting range at the operating point"
end

* LOOP GAIN
* The sweep stops at 100 MHz. Above that the probe reads the coupling from vcm through the input
* pair's gate capacitance into vx, which is no part of the loop.
ac dec 40 10 100meg
let loop_gain = v(xint.vx) / (v(vcm) - v(xint.vx))
wrdata integrator_loop.dat loop_gain

.endc

.end
