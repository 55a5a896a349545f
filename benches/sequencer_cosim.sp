Auto-zero sequencer in Icarus by d_cosim, its phases through sg13g2_buf_1 into 20 fF
.param vdd=1.2
.param clock_fall=1.0005u

* SUPPLY AND PINS
* The clock falls through vdd/2 at clock_fall and every microsecond after it. rst_n is released
* between edges, and az is high throughout.
vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vreset rst_n 0 pwl(0 0 2.25u 0 2.251u {vdd})
vaz az 0 {vdd}

* SEQUENCER
* The vectors follow the wrapper's ports, most significant bit first: {az, rst_n, clk} in and
* {phase_n, phase_z} out.
abridge_in [az rst_n clk] [az_d rst_n_d clk_d] to_logic
asequencer [az_d rst_n_d clk_d] [phase_n_d phase_z_d] sequencer
abridge_out [phase_n_d phase_z_d] [phase_n_logic phase_z_logic] to_analog
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/az_sequencer.vvp"] delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* SWITCH BUFFERS
xbuffer_z phase_z phase_z_logic vdd 0 sg13g2_buf_1
xbuffer_n phase_n phase_n_logic vdd 0 sg13g2_buf_1
cload_z phase_z 0 20f
cload_n phase_n 0 20f

* Gear of order 1 is raised to 2 here. With maxord=1 and any XSPICE bridge in the circuit,
* ngspice-45 writes past a heap block when the transient starts (valgrind), and the run later
* aborted with a corrupted heap near 169 us.
.option maxord=2
.tran 1n 300u
.save v(clk) v(phase_z) v(phase_n)

* PHASES AND FRAME
* The second Z and N phases are measured, clear of the start after reset.
.meas tran z_high trig v(phase_z) val={vdd/2} rise=2 targ v(phase_z) val={vdd/2} fall=2
.meas tran n_high trig v(phase_n) val={vdd/2} rise=2 targ v(phase_n) val={vdd/2} fall=2
.meas tran z_to_n trig v(phase_z) val={vdd/2} fall=2 targ v(phase_n) val={vdd/2} rise=2
.meas tran n_to_z trig v(phase_n) val={vdd/2} fall=2 targ v(phase_z) val={vdd/2} rise=3
.meas tran frame trig v(phase_z) val={vdd/2} rise=2 targ v(phase_z) val={vdd/2} rise=3
.meas tran both_high max par('min(v(phase_z), v(phase_n))') from=3u to=300u
.meas tran z_high_us param='z_high*1e6'
.meas tran n_high_us param='n_high*1e6'
.meas tran z_to_n_us param='z_to_n*1e6'
.meas tran n_to_z_us param='n_to_z*1e6'
.meas tran frame_us param='frame*1e6'
.meas tran both_high_mv param='both_high*1e3'

* EDGE DELAYS
* Each from the falling clock edge before it, so a phase that moved on a rising edge reads about
* 500 ns. The bridges and Icarus add about 0.25 ns that no flip-flop has, and leave out the
* flip-flop's own clock-to-output, so the buffer's share is printed on its own too.
.meas tran z_rise when v(phase_z)={vdd/2} rise=2
.meas tran z_fall when v(phase_z)={vdd/2} fall=2
.meas tran n_rise when v(phase_n)={vdd/2} rise=2
.meas tran n_fall when v(phase_n)={vdd/2} fall=2
.meas tran z_rise_delay_ns param='(z_rise - clock_fall - floor((z_rise - clock_fall)/1u)*1u)*1e9'
.meas tran z_fall_delay_ns param='(z_fall - clock_fall - floor((z_fall - clock_fall)/1u)*1u)*1e9'
.meas tran n_rise_delay_ns param='(n_rise - clock_fall - floor((n_rise - clock_fall)/1u)*1u)*1e9'
.meas tran n_fall_delay_ns param='(n_fall - clock_fall - floor((n_fall - clock_fall)/1u)*1u)*1e9'
.meas tran buffer_rise trig v(phase_z_logic) val={vdd/2} rise=2 targ v(phase_z) val={vdd/2} rise=2
.meas tran buffer_fall trig v(phase_z_logic) val={vdd/2} fall=2 targ v(phase_z) val={vdd/2} fall=2
.meas tran buffer_rise_ns param='buffer_rise*1e9'
.meas tran buffer_fall_ns param='buffer_fall*1e9'
.end
