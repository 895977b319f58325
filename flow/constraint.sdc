current_design sequencer

# CLOCK
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# The block sits between registers on the same chip, clocked by clk. Inputs
# and outputs each get a fifth of the period, and an input changes no earlier
# than a fiftieth (one clock-to-output delay). rst_n is timed like the other
# inputs, so its release must come from a register on clk.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min [expr {0.02 * $clk_period}] $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
