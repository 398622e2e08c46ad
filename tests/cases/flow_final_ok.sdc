###############################################################################
# Created by write_sdc
###############################################################################
current_design macsum_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cal}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cal}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {dec}]
set_load -pin_load 0.0100 [get_ports {busy}]
set_load -pin_load 0.0100 [get_ports {cal_done}]
set_load -pin_load 0.0100 [get_ports {dc}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
