.include bias.spice
.include preamp.spice
.include nulling.spice
.include integrator.spice
.include comparator.spice
.include dac.spice

.subckt channel vdd vss iin range clk rst_n vcm vdac_lo vdac_hi dout az phase_z phase_n
xbias vdd vss vbp bias
xpreamp vdd vss vbp iin iin range vcm vp aux_p aux_n preamp
xnulling vdd vss vbp vcm iin az phase_z phase_n aux_p aux_n nulling
xintegrator vdd vss vbp vp vd vcm vi integrator
xcomparator vdd vss clk vi vcm decision decision_n comparator

* RETIMING
* The flip-flop takes the latched decision on the falling clock edge, half a period after the comparator.
xclock_inverter clk_n clk vdd vss sg13g2_inv_1
xretime dout dout_n clk_n decision rst_n vdd vss sg13g2_dfrbp_1

* DAC
xdac vdd vss dout dout_n vdac_lo vdac_hi vd dac
.ends channel
