Channel on transistors at zero input with az = 1, the sequencer's RTL by d_cosim
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
vlow_source low_source 0 0.15
rlow low_source vdac_lo 100
vhigh_source high_source 0 0.75
rhigh_ref high_source vdac_hi 100
cvcm vcm 0 100p
cdac_low vdac_lo 0 10p
cdac_high vdac_hi 0 10p
rrange range 0 1k

* CLOCK, RESET AND MODE
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.3u 0 0.31u {vdd})
rreset reset_source rst_n 1k
vaz az 0 {vdd}

* SEQUENCER
* The RTL runs in Icarus (make cosim builds it). The vectors are {az, rst_n, clk} in and
* {phase_n, phase_z} out, and the phases reach the switches through the logic's buffers.
abridge_in [az rst_n clk] [az_logic rst_n_logic clk_logic] to_logic
asequencer [az_logic rst_n_logic clk_logic] [phase_n_logic phase_z_logic] sequencer
abridge_out [phase_n_logic phase_z_logic] [phase_n_bridge phase_z_bridge] to_analog
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/az_sequencer.vvp"] delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbuffer_z phase_z phase_z_bridge vdd 0 sg13g2_buf_1
xbuffer_n phase_n phase_n_bridge vdd 0 sg13g2_buf_1

* SENSOR
iin 0 iin dc 0
csensor iin 0 10p

xdut vdd 0 iin range clk rst_n vcm vdac_lo vdac_hi dout az phase_z phase_n channel

* PRESET
* As in the modulator bench, and every store on vcm.
.ic v(xdut.vi)=0.45 v(xdut.xintegrator.vx)=0.45 v(xdut.aux_p)=0.45 v(xdut.aux_n)=0.45
+ v(xdut.xnulling.zero_n)=0.45 v(xdut.xnulling.zero_p)=0.45

* RUN
* The run is a transient alone: a d_cosim instance serves one analysis, and after a DC sweep its
* simulation could not be reused ("This VVP simulation has already run"), so the phases never moved.
* 448 us for vp and the null to settle, then four az periods (256 clock cycles) from the start of a
* phase Z. Gear of order 1 is raised to 2, because with any XSPICE bridge in the circuit ngspice-45
* writes past a heap block under maxord=1 (valgrind) and aborts later.
.option maxord=2
.option klu
.save v(clk) v(xdut.vi) v(dout) v(xdut.vp) v(phase_z) v(phase_n) i(vsupply)
.tran 5n 708u 0 5n

.control
set wr_singlescale
set wr_vecnames
run
let clock = v(clk)
let vi = v(xdut.vi)
let bits = v(dout)
let vp = v(xdut.vp)
wrdata channel_az.dat clock vi bits vp
let supply = -i(vsupply) * 1e6
meas tran supply_ua avg supply from=451u to=707u
.endc
.end
