Comparator and DAC as placed in the channel

.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vss vss 0 0
vcomparator_supply vdd vdd_comparator 0  ; ammeter for the comparator alone

* REFERENCES
vvcm vcm_source 0 0.45
rvcm vcm_source inn 1k
cvcm inn vss 10p
vlo vdac_lo_source 0 0.15  ; also the ammeter for leakage of the open gate
rlo vdac_lo_source vdac_lo 100
vhi vdac_hi_source 0 0.75  ; also the ammeter for leakage of the open gate
rhi vdac_hi_source vdac_hi 100

* INPUT SEQUENCE
* One step per period, settled 300 ns before each rising edge. Each 1 mV step follows a full-scale
* step of the opposite sign, so any memory of the last decision shows up as a wrong bit.
vinp inp_source 0 pwl(0 0.75 1.2u 0.75 1.21u 0.449 2.2u 0.449 2.21u 0.15 3.2u 0.15 3.21u 0.451
+ 4.2u 0.451 4.21u 0.75 5.2u 0.75 5.21u 0.449 6.2u 0.449 6.21u 0.15 7.2u 0.15 7.21u 0.451)
* The integrator output looks like 10 kOhm and 1 pF at the clock edge, far softer than the
* decoupled vcm, so kickback reaches inp alone and counts fully against the 1 mV steps.
rinp inp_source inp 10k
cinp inp vss 1p

* CLOCK AND RESET
* Rising edges at 0.5 us + k us, the flip-flop takes the bit on the falling edge at 1 us + k us.
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst rst_source rst_n 1k

* DEVICES UNDER TEST
xcomparator vdd_comparator vss clk inp inn decision decision_n comparator
xclock_inverter clk_n clk vdd vss sg13g2_inv_1
xretime dout dout_n clk_n decision rst_n vdd vss sg13g2_dfrbp_1
xdac vdd vss dout dout_n vdac_lo vdac_hi vd dac

* RDAC LOAD
xrdac vd vx vss rhigh w=0.5u l=617u
vrdac vx vground 0  ; ammeter for the DAC current
vground vground_source 0 0.45
rground vground_source vground 1

.tran 1n 8.5u

* DECISIONS, 250 NS AFTER EACH RISING EDGE
.meas tran out_minus_a find v(decision) at=1.75u
.meas tran out_plus_a find v(decision) at=3.75u
.meas tran out_minus_b find v(decision) at=5.75u
.meas tran out_plus_b find v(decision) at=7.75u
.meas tran out_full_high find v(decision) at=4.75u
.meas tran out_full_low find v(decision) at=2.75u
.meas tran decision_plus_1mv param='(out_plus_a > vdd/2) * (out_plus_b > vdd/2)'
.meas tran decision_minus_1mv param='1 - (out_minus_a < vdd/2) * (out_minus_b < vdd/2)'
.meas tran decision_1mv param='decision_plus_1mv * (1 - decision_minus_1mv)'
.meas tran decision_full_scale param='(out_full_high > vdd/2) * (out_full_low < vdd/2)'

* CLOCK TO OUTPUT
.meas tran delay_plus_a trig v(clk) val='vdd/2' td=3.4u rise=1 targ v(decision) val='vdd/2' td=3.4u rise=1
.meas tran delay_plus_b trig v(clk) val='vdd/2' td=7.4u rise=1 targ v(decision) val='vdd/2' td=7.4u rise=1
.meas tran delay_minus_a trig v(clk) val='vdd/2' td=1.4u rise=1 targ v(decision) val='vdd/2' td=1.4u fall=1
.meas tran delay_minus_b trig v(clk) val='vdd/2' td=5.4u rise=1 targ v(decision) val='vdd/2' td=5.4u fall=1
.meas tran clk_to_out_ns param='1e9 * max(max(delay_plus_a, delay_plus_b), max(delay_minus_a, delay_minus_b))'

* RETIMED BIT
.meas tran dout_plus find v(dout) at=4.9u
.meas tran dout_minus find v(dout) at=6.9u
.meas tran retimed_bits param='(dout_plus > vdd/2) * (dout_minus < vdd/2)'

* KICKBACK ON THE INPUT
.meas tran kick_max max par('v(inp) - v(inp_source)') from=3.3u to=3.9u
.meas tran kick_min min par('v(inp) - v(inp_source)') from=3.3u to=3.9u
.meas tran kickback_mv param='1e3 * max(kick_max, -kick_min)'
.meas tran kick_charge integ par('(v(inp) - v(inp_source)) / 10k') from=3.49u to=3.55u
.meas tran kickback_fc param='1e15 * abs(kick_charge)'

* SUPPLY CURRENT OF THE COMPARATOR, SEVEN PERIODS
.meas tran comparator_current avg i(vcomparator_supply) from=1.0u to=8.0u
.meas tran comparator_current_ua param='1e6 * comparator_current'

* DAC ON-RESISTANCE
* The bit is 1 from 4 us to 6 us and 0 from 6 us to 8 us; read each level at the end of its stretch.
.meas tran hi_drop find par('v(vdac_hi) - v(vd)') at=5.9u
.meas tran hi_current find i(vrdac) at=5.9u
.meas tran lo_drop find par('v(vd) - v(vdac_lo)') at=7.9u
.meas tran lo_current find i(vrdac) at=7.9u
.meas tran ron_hi_ohm param='hi_drop / hi_current'
.meas tran ron_lo_ohm param='-lo_drop / lo_current'

* LEAKAGE OF THE OPEN GATE
.meas tran lo_leak find i(vlo) at=5.9u
.meas tran hi_leak find i(vhi) at=7.9u
.meas tran dac_leak_pa param='1e12 * max(abs(lo_leak), abs(hi_leak))'

.end
