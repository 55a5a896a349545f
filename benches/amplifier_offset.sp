Input offset of the integrator's amplifier alone, unity-gain follower
.include ../circuits/channel.spice

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xbias vdd 0 vbp bias

* FOLLOWER
* The output drives the inverting input directly, so it sits at vcm plus the input offset.
vcm vcm 0 0.45
xa2 vdd 0 vbp vcm out out opamp_integrator
cload out 0 2p

.control
op
let offset_mv = 1e3 * (v(out) - v(vcm))
print offset_mv
.endc
.end
