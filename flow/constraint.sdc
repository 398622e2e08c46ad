# Constraints of the logic: macsum_ctrl with macsum_calib
# clk_period: the column's cycle at 1.0 V (ns)
set clk_period 10.0
set half_period [expr {$clk_period / 2.0}]

create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# host: a register on clk rise, 2 ns each way
set host_ns 2.0

# host commands: launched on clk rise, sampled at the next clk rise
set host_in [get_ports {op[*] x[*] thr[*] wdata wrow[*] cal rst_n}]
set_input_delay -max $host_ns -clock clk $host_in
set_input_delay -min 0.0 -clock clk $host_in

# dec: settled by clk fall, sampled at the next clk rise
set col_in [get_ports dec]
set_input_delay -max 0.0 -clock clk -clock_fall $col_in
set_input_delay -min 0.0 -clock clk -clock_fall $col_in

# column controls: launched on clk fall, half a period against clk fall
set col_out [get_ports {row_x[*] row_r[*] wr dc dr rd trim[*]}]
set_output_delay -max $half_period -clock clk -clock_fall $col_out
set_output_delay -min 0.0 -clock clk -clock_fall $col_out

# host status: launched on clk rise, sampled at the next clk rise
set host_out [get_ports {cal_done busy result}]
set_output_delay -max $host_ns -clock clk $host_out
set_output_delay -min 0.0 -clock clk $host_out

# drive and load: a kit buffer each way
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $host_in $col_in]
set_load 0.01 [concat $col_out $host_out]

# every port constrained
set n_in  [llength [concat $host_in $col_in]]
set n_out [llength [concat $col_out $host_out]]
if {$n_in != [llength [all_inputs -no_clocks]] || $n_out != [llength [all_outputs]]} {
  error "constraint.sdc: $n_in of [llength [all_inputs -no_clocks]] inputs, $n_out of [llength [all_outputs]] outputs constrained"
}

# 5 % derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
