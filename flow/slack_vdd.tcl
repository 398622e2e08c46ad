# Setup slack with the slow Liberty's delays scaled to 1.0 V
# openroad -exit flow/slack_vdd.tcl (mk/flow.mk, flow-vdd): the routed design of build/flow at the slow
# Liberty, late derate 1.05 times VDD_SCALE (path delay at 1.0 V over 1.08 V, flow/logic_vdd.sp)
set results $::env(FLOW_RESULTS)
read_liberty $::env(SLOW_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_timing_derate -late [expr {1.05 * $::env(VDD_SCALE)}]
puts [format "setup_scaled_ns = %.4f" [sta::worst_slack -max]]
report_checks -path_delay max -format full_clock_expanded -digits 4
