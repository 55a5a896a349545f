Input-referred offset of preamp and integrator with az = 1, mean integrator current over whole az periods
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param start_error=0 start_offset=0
.param servo_gain=2n servo_lead=80u

* SUPPLIES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
rrange range 0 1k
vaz az 0 {vdd}

* PHASES
* Bench sources with 1 ns edges through the standard-cell buffers that the logic drives them with.
* The frame starts at 2 us, phase Z first, 31 us of each phase and 1 us between them.
vphase_z phase_z_source 0 pulse(0 {vdd} 2u 1n 1n 30.999u 64u)
vphase_n phase_n_source 0 pulse(0 {vdd} 34u 1n 1n 30.999u 64u)
xbuffer_z phase_z phase_z_source vdd 0 sg13g2_buf_1
xbuffer_n phase_n phase_n_source vdd 0 sg13g2_buf_1

* DAC AT MID-SCALE
vdac vdac_source 0 0.45
rdac vdac_source vd 1k

* SENSOR AND SERVO
* The servo sets iin from vi, low-passed over 10 us, with a lead of 80 us that cancels the preamp's
* 2 kHz pole, so the loop is a plain integrator closing near 5 kHz. Its level is written as a
* voltage in amperes.
csensor iin 0 10p
rfilter vi vi_filtered 1meg
cfilter vi_filtered 0 10p
bservo servo 0 v=-servo_gain*(v(vi_filtered)-v(vcm)+servo_lead*ddt(v(vi_filtered)))
gservo 0 iin servo 0 1

* PREAMP, NULLING AMPLIFIER AND INTEGRATOR
xbias vdd 0 vbp bias
xpreamp vdd 0 vbp iin iin range vcm vp aux_p aux_n preamp
xnulling vdd 0 vbp vcm iin az phase_z phase_n aux_p aux_n nulling
xintegrator vdd 0 vbp vp vd vcm vi integrator

* PRESET
* As in the modulator bench, vi and the summing node start on vcm, or A2 leaves the operating point
* for a rail. A bench source holds A1's input error at start_error in the operating point and lets go
* after 1 ns, so A1's correction starts at its null and vp needs no 80 us settling from A1's raw
* offset, which took twelve periods to fall below 0.3 pA. An's store starts start_offset from vcm;
* the polarity check of both loops starts 1 mV and 10 mV away.
bpreset aux_p 0 i=10u*(v(iin)-v(vcm)-start_error)*u(1n-time)
.nodeset v(aux_p)=0.45
.ic v(vi)=0.45 v(xintegrator.vx)=0.45 v(aux_n)=0.45 v(xnulling.zero_n)={0.45+start_offset}
+ v(xnulling.zero_p)=0.45

* RUN
* Eight periods, the last four read. The default sparse solver took 110 s a run on the extracted
* preamp and integrator together (35 s with either one a schematic), KLU about 22 s.
.option klu
.save v(vi) v(servo) v(vp) v(aux_p) v(aux_n) v(xnulling.zero_n) v(xnulling.zero_p) v(iin) v(vcm) i(vsupply)
.tran 0.1u 514u 0 1u
.control
run
set wr_singlescale
set wr_vecnames
* Times a breakpoint apart must not print alike.
set numdgt=12
wrdata offset_az.dat v(vi) v(servo)
wrdata offset_az_nodes.dat v(vp) v(aux_p) v(aux_n) v(xnulling.zero_n) v(xnulling.zero_p) v(iin) v(vcm)
let supply = -i(vsupply) * 1e6
meas tran supply_ua avg supply from=258u to=514u
rusage totiter traniter tranpoints accept rejected time
.endc
.end
