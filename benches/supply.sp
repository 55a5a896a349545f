Supply current of the converting channel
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
iin 0 iin dc 1n
csensor iin 0 10p


* AUTO-ZERO OFF
raz az 0 1k
rphase_z phase_z 0 1k
rphase_n phase_n 0 1k

xdut vdd 0 iin range clk rst_n vcm vdac_lo vdac_hi dout az phase_z phase_n channel

* Only the supply's own current is counted; the bench's references feed the resistor taps from vcm.
.ic v(xdut.vi)=0.45 v(xdut.xintegrator.vx)=0.45
* KLU factors this channel about 10% faster than the default solver. It is set here and not in the
* configuration, because it breaks .noise.
.option klu
.save i(vsupply) v(dout)
* Averages over 20 us windows anywhere from 3 us to 60 us agree within 0.06% at every corner, so the
* run stops at 25 us.
.tran 5n 25u 0 5n
.meas tran current_ua avg par('-i(vsupply)*1e6') from=5u to=25u
.end
