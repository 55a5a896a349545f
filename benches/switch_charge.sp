Net charge that the nulling amplifier's switches leave in sense per az period
.include ../circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* SUPPLIES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
vaz az 0 {vdd}

* PHASES
* As in the offset bench: 1 ns bench edges through the logic's buffers, the frame from 2 us.
vphase_z phase_z_source 0 pulse(0 {vdd} 2u 1n 1n 30.999u 64u)
vphase_n phase_n_source 0 pulse(0 {vdd} 34u 1n 1n 30.999u 64u)
xbuffer_z phase_z phase_z_source vdd 0 sg13g2_buf_1
xbuffer_n phase_n phase_n_source vdd 0 sg13g2_buf_1

* PREAMP AND NULLING AMPLIFIER
* A1 closes the loop of phase N. The source between sense and the cell's port takes every charge
* that the cell's switches move into sense.
rrange range 0 1k
iin 0 iin 0
csensor iin 0 10p
vsense iin probe_port 0
xbias vdd 0 vbp bias
xpreamp vdd 0 vbp iin iin range vcm vp aux_p aux_n preamp
xnulling vdd 0 vbp vcm probe_port az phase_z phase_n aux_p aux_n nulling

.ic v(aux_p)=0.45 v(aux_n)=0.45 v(xnulling.zero_n)=0.45 v(xnulling.zero_p)=0.45
* KLU, as in the offset bench
.option klu
.save i(vsense)
.tran 0.1u 322u 0 1u
.control
run
* A positive figure is charge that the cell puts into sense, over the last four whole periods.
let charge = integ(-i(vsense))
meas tran charge_start find charge at=66u
meas tran charge_end find charge at=322u
let charge_fc = (charge_end - charge_start) / 4 * 1e15
let into_sense = -i(vsense)
meas tran izero avg into_sense from=260u to=290u
meas tran inull avg into_sense from=292u to=320u
print charge_fc
.endc
.end
