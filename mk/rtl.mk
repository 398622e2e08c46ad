# Logic and its d_cosim bridge
#
# The logic (rtl/) and its bridge into ngspice. Included by the top Makefile; every path is relative to
# the project's root, where make runs.
#   make rtl          build/rtl/macsum_cosim.vvp (harness + ctrl + calib, for d_cosim, CAL_EVERY at
#                     ctrl's default), build/rtl/macsum_cosim_cal5.vvp (CAL_EVERY = 5, the column
#                     bench's: a periodic search every 32 cycles) and the harness program of the
#                     smoke deck, build/rtl/smoke.prog
#   make rtl-test     self-checking Icarus test (rtl/tests/tb_macsum.sv): four calibration offsets,
#                     a program with three planted wrong expectations, a garbled and a missing
#                     program; search requests around commands, held, during a search and cut by
#                     a reset, with the offset moving between searches; and, built with
#                     CAL_EVERY = 5, both programs again with periodic searches among them; prints
#                     PASS or FAIL and fails on any failure
#   make rtl-synth    yosys (read_slang) synthesis of ctrl + calib; fails on a latch or an error
#   make logic-smoke  benches/logic_smoke.sp in ngspice (about 30 s); fails unless it prints
#                     smoke_errors = 0, smoke_done = 1, smoke_caldone = 1, smoke_trim = 47
#   make logic-bench  benches/logic.py in build/rtl/logic, the signoff bench `logic` run alone (about
#                     20 s): tb_logic and tb_reset around the column model; prints failures and
#                     unknown_outputs, and fails when a build or run fails

RTL_BUILD   := build/rtl
RTL_SRC     := rtl/ctrl.sv rtl/calib.sv
RTL_HARNESS := benches/harness/macsum_harness.sv benches/harness/macsum_cosim.sv
RTL_TB      := rtl/tests/tb_macsum.sv
IVERILOG    ?= iverilog
VVP         ?= vvp
YOSYS       ?= yosys
NGSPICE     ?= ngspice
RTL_OSDI    := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi)
# CAL_EVERY of the column bench's logic (benches/gen_cosim.py, COLUMN_CAL_EVERY)
COLUMN_CAL_EVERY := 5

.PHONY: rtl rtl-test rtl-synth logic-smoke logic-bench rtl-clean

rtl: $(RTL_BUILD)/macsum_cosim.vvp $(RTL_BUILD)/macsum_cosim_cal$(COLUMN_CAL_EVERY).vvp $(RTL_BUILD)/smoke.prog

$(RTL_BUILD)/macsum_cosim.vvp: $(RTL_SRC) $(RTL_HARNESS)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s macsum_cosim -o $@ $(RTL_SRC) $(RTL_HARNESS)

$(RTL_BUILD)/macsum_cosim_cal%.vvp: $(RTL_SRC) $(RTL_HARNESS)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Pmacsum_cosim.CAL_EVERY=$* -s macsum_cosim -o $@ $(RTL_SRC) $(RTL_HARNESS)

$(RTL_BUILD)/tb_macsum.vvp: $(RTL_SRC) $(RTL_HARNESS) $(RTL_TB)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_macsum -o $@ $(RTL_SRC) $(RTL_HARNESS) $(RTL_TB)

$(RTL_BUILD)/tb_macsum_cal5.vvp: $(RTL_SRC) $(RTL_HARNESS) $(RTL_TB)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Ptb_macsum.CAL_EVERY=5 -s tb_macsum -o $@ $(RTL_SRC) $(RTL_HARNESS) $(RTL_TB)

$(RTL_BUILD)/%.prog: benches/program.py
	@mkdir -p $(RTL_BUILD)
	python3 benches/program.py $* $@

# Each run prints PASS or FAIL; vvp exits non-zero on FAIL. Two runs must refuse their program.
# The search program (rtl_cal): 10 requests, 2 of them while a first COMPUTE after reset writes the
# reference (the search waits), one pulsed by the test during the second search, one search cut by a
# reset; the offset moves by 5 codes at every search but those after reset.
RTL_CAL_RUN := +prog=$(RTL_BUILD)/rtl_cal.prog +drift=5 +cal_in_search=2 \
               +expect_cal=10 +expect_wait=2 +expect_insearch=1 +expect_midreset=1
rtl-test: $(RTL_BUILD)/tb_macsum.vvp $(RTL_BUILD)/tb_macsum_cal5.vvp $(RTL_BUILD)/rtl.prog \
          $(RTL_BUILD)/rtl_miss.prog $(RTL_BUILD)/rtl_cal.prog
	@set -e; fail=0; \
	run() { tb=$$1; shift; echo "== vvp $$tb $$*"; \
	        if $(VVP) -n $(RTL_BUILD)/$$tb.vvp "$$@" > $(RTL_BUILD)/tb.log 2>&1 \
	           && tail -n 3 $(RTL_BUILD)/tb.log | grep -qx PASS; then \
	            grep -E '^(tb_macsum: (offset|CAL_EVERY)|failures|unknown_outputs)' $(RTL_BUILD)/tb.log || true; echo PASS; \
	        else cat $(RTL_BUILD)/tb.log; echo FAIL; fail=1; fi; }; \
	for offset in 37 0 63 21; do run tb_macsum +prog=$(RTL_BUILD)/rtl.prog +offset=$$offset; done; \
	run tb_macsum +prog=$(RTL_BUILD)/rtl_miss.prog +expect_errors=3; \
	run tb_macsum +prog=tests/cases/program_garbled.txt +expect_bad; \
	run tb_macsum +prog=$(RTL_BUILD)/no_such_program.prog +expect_bad; \
	run tb_macsum $(RTL_CAL_RUN); \
	run tb_macsum $(RTL_CAL_RUN) +offset=62; \
	for offset in 37 2; do run tb_macsum_cal5 +prog=$(RTL_BUILD)/rtl.prog +offset=$$offset +drift=3 +least_periodic=15; done; \
	run tb_macsum_cal5 +prog=$(RTL_BUILD)/rtl_cal.prog +drift=5 +cal_in_search=2 +expect_midreset=1; \
	if [ $$fail = 0 ]; then echo "rtl-test: PASS"; else echo "rtl-test: FAIL"; exit 1; fi

rtl-synth: $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SRC); synth -top macsum_ctrl; \
	  check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_*; tee -o $(RTL_BUILD)/synth_stat.txt stat"
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat.txt | head -n 1

# The deck runs in its own folder (ngspice's progress lines end in a carriage return), with $ROOT as the
# relative path back to the project, $PDK_ROOT as the kit's folder and a .spiceinit that loads the kit's
# compiled models on one thread.
logic-smoke: rtl
	@test -n "$(PDK_ROOT)" || { echo "logic-smoke: PDK_ROOT is not set"; exit 2; }
	@mkdir -p $(RTL_BUILD)/smoke
	sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|../../..|g' benches/logic_smoke.sp \
	  > $(RTL_BUILD)/smoke/logic_smoke.sp
	printf 'set num_threads=1\n' > $(RTL_BUILD)/smoke/.spiceinit
	for f in $(RTL_OSDI); do echo "osdi $$f" >> $(RTL_BUILD)/smoke/.spiceinit; done
	cd $(RTL_BUILD)/smoke && $(NGSPICE) -b logic_smoke.sp > run.log 2>&1 || { tail -n 30 run.log; exit 1; }
	@tr '\r' '\n' < $(RTL_BUILD)/smoke/run.log | grep -aE '^(smoke_|macsum_|ERROR|Error)' || true
	@! tr '\r' '\n' < $(RTL_BUILD)/smoke/run.log | grep -aqE '^ *(ERROR|Error|error:)'
	@grep -q '^smoke_errors = 0.000000e+00' $(RTL_BUILD)/smoke/run.log
	@grep -q '^smoke_done = 1.000000e+00' $(RTL_BUILD)/smoke/run.log
	@grep -q '^smoke_caldone = 1.000000e+00' $(RTL_BUILD)/smoke/run.log
	@grep -q '^smoke_trim = 4.700000e+01' $(RTL_BUILD)/smoke/run.log
	@echo "logic-smoke: PASS"

logic-bench:
	python3 benches/logic.py --dir $(RTL_BUILD)/logic

rtl-clean:
	rm -rf $(RTL_BUILD)
