# mk/flow.mk: the logic's stock OpenROAD flow. Included by the top Makefile.
#   make flow      flow/run.py: the flow of ctrl with calib in $(FLOW_HOME) (ihp-sg13g2, sg13g2_stdcell) from
#                  an empty build/flow, then the slack at the slow and fast Liberty (5 % derate) and the
#                  routing violations; about 2 minutes on 2 cores
#   make flow-vdd  outside CI, recorded in doc/flow.md: a path of kit cells in ngspice (flow/logic_vdd.sp)
#                  at ss 1.08 V 125 C and at ss 1.0 V 125, 85 and -20 C, and the same path in OpenSTA at the
#                  slow Liberty (flow/logic_vdd.v, flow/logic_vdd.tcl); then the setup slack of the
#                  routed design in build/flow (`make flow` first) at the slow Liberty with the late derate
#                  times each of FLOW_VDD_SCALES (flow/slack_vdd.tcl)

FLOW_VDD        := build/flow_vdd
FLOW_VDD_POINTS := 1.08:125 1.0:125 1.0:85 1.0:-20
# delay scales from the run of 2026-12-25 (make flow-vdd): the slowest 1.0 V path (ss, -20 C) over the
# same path in ngspice at ss 1.08 V 125 C (2.8408 / 2.1992 ns), and over the slow Liberty's (/ 1.9712 ns)
FLOW_VDD_SCALES ?= 1.292 1.441
FLOW_RESULTS    := build/flow/results/ihp-sg13g2/macsum_ctrl/base
FLOW_SLOW_LIB   := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
OPENROAD        ?= openroad
STA             ?= sta

.PHONY: flow flow-vdd

flow:
	$(PYTHON) flow/run.py

flow-vdd:
	@test -n "$(PDK_ROOT)" || { echo "flow-vdd: PDK_ROOT is not set"; exit 2; }
	@test -n "$(FLOW_HOME)" || { echo "flow-vdd: FLOW_HOME is not set"; exit 2; }
	@test -f $(FLOW_RESULTS)/6_final.odb || { echo "flow-vdd: no routed design in build/flow (make flow)"; exit 2; }
	@rm -rf $(FLOW_VDD) && mkdir -p $(FLOW_VDD)
	@printf 'set num_threads=1\n' > $(FLOW_VDD)/.spiceinit
	@for f in $(RTL_OSDI); do echo "osdi $$f" >> $(FLOW_VDD)/.spiceinit; done
	@set -e; for p in $(FLOW_VDD_POINTS); do v=$${p%%:*}; t=$${p##*:}; n=logic_vdd_$${v}V_$${t}C; \
	  sed -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' -e "s|\$$VDD|$$v|g" -e "s|\$$TEMP|$$t|g" flow/logic_vdd.sp \
	    > $(FLOW_VDD)/$$n.sp; \
	  (cd $(FLOW_VDD) && $(NGSPICE) -b $$n.sp > $$n.log 2>&1) || { echo "flow-vdd: ngspice failed, $$n"; exit 1; }; \
	  r=$$(grep -aE '^t_path_ns += +[0-9.e+-]+$$' $(FLOW_VDD)/$$n.log | awk '{print $$3}'); \
	  [ -n "$$r" ] || { echo "flow-vdd: no t_path_ns in $(FLOW_VDD)/$$n.log"; exit 1; }; \
	  echo "ss $$v V $$t C: t_path_ns = $$r"; done
	@SLOW_LIB=$(FLOW_SLOW_LIB) $(STA) -no_init -exit flow/logic_vdd.tcl > $(FLOW_VDD)/logic_vdd_sta.log 2>&1 \
	  || { tail -n 20 $(FLOW_VDD)/logic_vdd_sta.log; exit 1; }
	@grep -E '^t_path_liberty_ns = [0-9.]+$$' $(FLOW_VDD)/logic_vdd_sta.log \
	  || { echo "flow-vdd: no t_path_liberty_ns in $(FLOW_VDD)/logic_vdd_sta.log"; exit 1; }
	@set -e; for s in $(FLOW_VDD_SCALES); do \
	  FLOW_RESULTS=$(FLOW_RESULTS) VDD_SCALE=$$s SLOW_LIB=$(FLOW_SLOW_LIB) \
	    $(OPENROAD) -no_init -exit -threads 1 flow/slack_vdd.tcl > $(FLOW_VDD)/slack_vdd_$$s.log 2>&1 \
	    || { tail -n 20 $(FLOW_VDD)/slack_vdd_$$s.log; exit 1; }; \
	  r=$$(grep -E '^setup_scaled_ns = -?[0-9.]+$$' $(FLOW_VDD)/slack_vdd_$$s.log) \
	    || { echo "flow-vdd: no setup_scaled_ns in $(FLOW_VDD)/slack_vdd_$$s.log"; exit 1; }; \
	  echo "late derate 1.05 x $$s: $$r"; done
