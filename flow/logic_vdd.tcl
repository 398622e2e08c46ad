# Path of flow/logic_vdd.sp at the slow Liberty
# sta -no_init -exit flow/logic_vdd.tcl (mk/flow.mk, flow-vdd), SLOW_LIB set; no wires, as in the deck
read_liberty $::env(SLOW_LIB)
read_verilog flow/logic_vdd.v
link_design logic_vdd
create_clock -name c -period 10 [get_ports clks]
set_input_transition 0.05 [get_ports clks]
set_propagated_clock [all_clocks]
set_output_delay 0 -clock c [get_ports g4]
report_checks -rise_to [get_ports g4] -format full_clock_expanded -digits 4
report_checks -fall_to [get_ports g4] -format full_clock_expanded -digits 4
# required at 10 ns (output delay 0, ideal capture at the port): arrival = 10 - slack
puts [format "t_path_liberty_ns = %.4f" [expr {10.0 - [sta::worst_slack -max]}]]
