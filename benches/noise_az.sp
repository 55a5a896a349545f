Parts of the input-referred noise estimate with az = 1
.include ../circuits/channel.spice

.param vdd=1.2

* SUPPLIES
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.45
rcm vcm_source vcm 100
rrange range 0 1k
vdac vdac_source 0 0.45
rdac vdac_source vd 1k
xbias vdd 0 vbp bias

* CHANNEL WITH THE NULLING AMPLIFIER DETACHED
iin 0 iin dc 0 ac 0
csensor iin 0 10p
xpreamp vdd 0 vbp iin iin range vcm vp aux_p aux_n preamp
xnulling vdd 0 vbp vcm iin 0 0 0 aux_p aux_n nulling
xintegrator vdd 0 vbp vp vd vcm vi integrator

* CURRENT PER VOLT AT A1'S INPUT
* A copy of the preamp with a source in series with A1's inverting gate. Its output over the
* channel's transimpedance turns a voltage at A1's input into an input current. The copy has its
* own bias and vcm, because the channel's vp swings by 1e8 V for 1 A in the same AC run.
vcm_source_r vcm_source_r 0 0.45
rcm_r vcm_source_r vcm_r 100
xbias_r vdd 0 vbp_r bias
iin_r 0 input_r dc 0
csensor_r input_r 0 10p
vseries sense_r input_r dc 0 ac 0
xpreamp_r vdd 0 vbp_r input_r sense_r range vcm_r vp_r vcm_r vcm_r preamp
xrin_r vp_r vcm_r 0 rhigh w=0.5u l=1150u

* NULLING AMPLIFIER ALONE
* Its output returns to the probe through 1 GOhm and 1 F, so it is biased at its null and open from
* 1 Hz up, where vprobe drives the probe.
vprobe probe probe_return dc 0 ac 0
rreturn alone_out probe_return 1e9
creturn probe_return 0 1
xalone vdd 0 vbp vcm probe vcm vcm alone_out nulling_amplifier

* LOOP OF PHASE Z
* The amplifier's output on its own auxiliary input, loaded by a copy of the cell's 4 pF store.
vzero_probe zero_probe vcm dc 0 ac 0
xzero vdd 0 vbp vcm zero_probe vcm zero_store zero_store nulling_amplifier
xczero zero_store 0 cap_cmim w=51.6u l=51.6u

* LOOP OF PHASE N
* A second preamp whose auxiliary pair the amplifier drives through a copy of the 4 pF store, the
* source in series with the probe. The cell's own switches would leave its phase Z store floating
* at the operating point.
iin_n 0 input_n dc 0
csensor_n input_n 0 10p
vnull_probe probe_n input_n dc 0 ac 0
xpreamp_n vdd 0 vbp input_n input_n range vcm vp_n aux_p_n vcm preamp
xnull_n vdd 0 vbp vcm probe_n vcm vcm aux_p_n nulling_amplifier
xcnull aux_p_n 0 cap_cmim w=51.6u l=51.6u

.control
set wr_singlescale
set wr_vecnames

* Every source has no AC level in the netlist: one driven open loop swings its output by volts and
* moves the shared bias through the devices' capacitance, so each run turns on its own source alone.

* A1 AND THE REST, AMPLIFIER DETACHED
alter @iin[acmag] = 1
noise v(vp) iin dec 20 5 2k
setplot noise1
let density = inoise_spectrum
wrdata noise_az_channel.dat density
setplot noise2
let channel_pa_rms = inoise_total * 1e12
print channel_pa_rms

* CURRENT PER VOLT AT A1'S INPUT
* The preamp's copy and the channel run at once, each from its own source.
alter @vseries[acmag] = 1
ac dec 20 5 2k
let referral = mag(v(vp_r)) / mag(v(vp))
wrdata noise_az_referral.dat referral
alter @iin[acmag] = 0
alter @vseries[acmag] = 0

* AMPLIFIER DENSITY
alter @vprobe[acmag] = 1
noise v(alone_out) vprobe dec 10 1 10meg
setplot noise3
let density = inoise_spectrum
wrdata noise_az_amplifier.dat density
alter @vprobe[acmag] = 0

* PHASE LOOPS
alter @vzero_probe[acmag] = 1
ac dec 20 1 10meg
let loop = mag(v(zero_store))
wrdata noise_az_loop_z.dat loop
alter @vzero_probe[acmag] = 0
alter @vnull_probe[acmag] = 1
ac dec 20 1 10meg
let loop = mag(v(aux_p_n))
wrdata noise_az_loop_n.dat loop
.endc
.end
