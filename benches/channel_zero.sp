Channel on transistors at zero input with az = 0, the reference for the channel_az bench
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

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.3u 0 0.31u {vdd})
rreset reset_source rst_n 1k
raz az 0 1k

* AUTO-ZERO OFF
* The sequencer holds both phases low with az = 0, so this deck needs no logic and no XSPICE bridge,
* and it keeps the configuration's first-order gear. Under the second order that the d_cosim deck
* needs, the same run stopped with 'Timestep too small' at the comparator's decision at 454.5 us.
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

* SENSOR
iin 0 iin dc 0
csensor iin 0 10p

xdut vdd 0 iin range clk rst_n vcm vdac_lo vdac_hi dout az phase_z phase_n channel

* PRESET
* As in the modulator bench, and every store on vcm.
.ic v(xdut.vi)=0.45 v(xdut.xintegrator.vx)=0.45 v(xdut.aux_p)=0.45 v(xdut.aux_n)=0.45
+ v(xdut.xnulling.zero_n)=0.45 v(xdut.xnulling.zero_p)=0.45

* RUN
* The window of the channel_az bench: 448 us to settle, then 256 clock cycles.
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
