# Stock OpenROAD flow of the logic (ctrl with calib) on sg13g2_stdcell.
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (flow/run.py, `make flow`).

export DESIGN_NAME     = macsum_ctrl
export DESIGN_NICKNAME = macsum_ctrl
export PLATFORM        = ihp-sg13g2

# this folder and the project's root
MACSUM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
MACSUM_ROOT := $(abspath $(MACSUM_FLOW)/..)

export VERILOG_FILES      = $(MACSUM_ROOT)/rtl/ctrl.sv $(MACSUM_ROOT)/rtl/calib.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MACSUM_FLOW)/constraint.sdc

# slow and fast Liberty, each repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# small die: about 600 cells
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# clock tree: Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# tracks on the cells' grid, layer adjustment 0.3
export MAKE_TRACKS   = $(MACSUM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MACSUM_FLOW)/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack per corner, setup and hold, after the final report
export POST_FINAL_REPORT_TCL = $(MACSUM_FLOW)/slack.tcl
