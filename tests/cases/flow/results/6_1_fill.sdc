###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay [get_ports {run}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {run}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {pa_en}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {pa_en}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {pa_en}]
