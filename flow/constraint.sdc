current_design frontend_logic

# CLOCK
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# INPUTS
# The modulator's retiming flip-flop launches bit_in on the falling edge, half a period before
# the decimator samples it. The 5 ns covers that flip-flop's clock-to-output and the wire.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports bit_in]

# rst_n must come from the chip's reset synchroniser on clk, because the logic has none of its own.
# Its release is therefore timed as a register output, so recovery and removal are checked at both
# edges, the sequencer's flip-flops being clocked on the falling one.
set_input_delay -clock clk -max 200 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# az is a static pin with no clock of its own, and it enters the sequencer's two-flop synchroniser.
set_false_path -from [get_ports az]

# OUTPUTS
# The chip's digital side samples data and valid on the next rising edge of clk. It keeps 20% of
# the period for its own wiring and input logic, and its registers are taken to need no hold.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {data[*] valid}]

# The phases leave on the falling edge for the preamp's switch buffers. Timing them to the next
# rising edge with the same 20% keeps every phase change at least that far from the comparator's
# decision.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {phase_z phase_n}]
set_output_delay -clock clk -min 0.0 [get_ports {phase_z phase_n}]
