Comparator threshold for the modulator model, as placed in the channel
.include ../circuits/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* RAMP OF VI ACROSS VCM
* 0.1 mV per clock period over 30 periods, from the first rising edge to the last.
.param ramp_periods=30 ramp_half_span=1.5m
.param ramp_end={first_rising + ramp_periods * clock_period}
.param stop_time={ramp_end + 0.5 * clock_period}

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vss vss 0 0

* REFERENCE
vvcm vcm_source 0 {vcm_level}
rvcm vcm_source inn 1k
cvcm inn vss 10p

* INTEGRATOR OUTPUT
* 10 kOhm and 1 pF, as the integrator output looks at the clock edge (comparator bench).
vvi vi_source 0 pwl(0 {vcm_level - ramp_half_span} {first_rising} {vcm_level - ramp_half_span}
+ {ramp_end} {vcm_level + ramp_half_span})
rvi vi_source vi 10k
cvi vi vss 1p

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} {first_rising} 1n 1n {clock_period / 2 - 1n} {clock_period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 0.2u 0 0.21u {vdd})
rrst rst_source rst_n 1k

* COMPARATOR INTO THE RETIMING FLIP-FLOP
xcomparator vdd vss clk vi inn decision decision_n comparator
xclock_inverter clk_n clk vdd vss sg13g2_inv_1
xretime dout dout_n clk_n decision rst_n vdd vss sg13g2_dfrbp_1

.save v(vdd) v(vi) v(inn) v(decision) v(dout)
.tran 1n {stop_time} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_comparator.dat v(vdd) v(vi) v(inn) v(decision)
.endc
.end
