# Sequencer constraints
current_design vga_seq

# Bench clock, 50 MHz
set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# On-chip variation of 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# en and bias_ok clear the flip-flops and gate the outputs at once, and their release passes
# through the two-flop synchroniser. They are bounded by an input delay of a fifth of the
# period, and their hold and removal checks are false because no clock edge launches them.
set async_inputs [get_ports {en bias_ok}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $async_inputs
set_input_delay -min 0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs

# Outputs to the analog blocks
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
