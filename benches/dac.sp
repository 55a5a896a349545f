DAC on-resistance against its Rdac load

.include ../circuits/dac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* LEVELS
vlo vdac_lo_source 0 0.15  ; also the ammeter for leakage of the open gate
rlo vdac_lo_source vdac_lo 100
vhi vdac_hi_source 0 0.75  ; also the ammeter for leakage of the open gate
rhi vdac_hi_source vdac_hi 100

* BIT AND ITS COMPLEMENT
* The bit is 1 from 0.5 us to 1.5 us and 0 after, with q and q_n from inverters as the flip-flop would give them.
vbit bit_source 0 pulse(0 {vdd} 0.5u 1n 1n 1u 2u)
rbit bit_source bit 1k
xinvert_bit q_n bit vdd vss sg13g2_inv_1
xinvert_complement q q_n vdd vss sg13g2_inv_1

* DEVICE UNDER TEST
xdac vdd vss q q_n vdac_lo vdac_hi vd dac

* RDAC LOAD
* Ten strips as in the integrator, returned to vcm through the ammeter
xrdac1 vd load1 vss rhigh w=0.5u l=61.7u
xrdac2 load1 load2 vss rhigh w=0.5u l=61.7u
xrdac3 load2 load3 vss rhigh w=0.5u l=61.7u
xrdac4 load3 load4 vss rhigh w=0.5u l=61.7u
xrdac5 load4 load5 vss rhigh w=0.5u l=61.7u
xrdac6 load5 load6 vss rhigh w=0.5u l=61.7u
xrdac7 load6 load7 vss rhigh w=0.5u l=61.7u
xrdac8 load7 load8 vss rhigh w=0.5u l=61.7u
xrdac9 load8 load9 vss rhigh w=0.5u l=61.7u
xrdac10 load9 vx vss rhigh w=0.5u l=61.7u
vreturn vx 0 0.45

.tran 1n 2u

* HIGH LEVEL, LAST 100 NS BEFORE THE FALLING EDGE
.meas tran hi_drop avg par('v(vdac_hi) - v(vd)') from=1.4u to=1.5u
.meas tran hi_load avg par('v(vd) - v(vx)') from=1.4u to=1.5u
.meas tran hi_current avg i(vreturn) from=1.4u to=1.5u
.meas tran hi_leak avg i(vlo) from=1.4u to=1.5u

* LOW LEVEL, LAST 100 NS OF THE RUN
.meas tran lo_drop avg par('v(vd) - v(vdac_lo)') from=1.9u to=2u
.meas tran lo_load avg par('v(vd) - v(vx)') from=1.9u to=2u
.meas tran lo_current avg i(vreturn) from=1.9u to=2u
.meas tran lo_leak avg i(vhi) from=1.9u to=2u

* FIGURES
* Rdac is read from its own drop and current at each level, so no nominal value enters the share.
.meas tran ron_hi_ohm param='hi_drop / hi_current'
.meas tran ron_lo_ohm param='lo_drop / (0 - lo_current)'
.meas tran rdac_hi_ohm param='hi_load / hi_current'
.meas tran rdac_lo_ohm param='lo_load / lo_current'
.meas tran on_resistance_pct param='100 * max(ron_hi_ohm / rdac_hi_ohm, ron_lo_ohm / rdac_lo_ohm)'
.meas tran dac_leak_pa param='1e12 * max(abs(hi_leak), abs(lo_leak))'

.end
