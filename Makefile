# macsum-latch: build, benches and tests. Run from the project's root.
#   make main   the main job: the column bench (logic in d_cosim) and the step bench at typical, and the
#               plot of bitline voltage at sense time against count (doc/step_tt.png)
#   make test   everything CI runs: install the Python packages, rebuild every generated file from source
#               and check it equals the committed one, build the logic, run the tests, run `signoff run`
#               on each configuration in signoff/, and print signoff/pending
# Other targets: gen (rewrite the generated netlists, decks and programs), rtl, rtl-test, rtl-synth,
# logic-smoke (mk/rtl.mk), design-tables, design-size, design-plots, design-test (mk/design.mk), layout,
# layout-lvs-klayout, layout-drc-klayout, kit-rules, layout-png (mk/layout.mk), crossings, mim-check,
# sa-noise, cell-stability, mismatch-crossings (mk/crossings.mk, outside CI, results in doc/crossings.md), flow,
# flow-vdd (mk/flow.mk), model-test, model-tt, yield-sim, model-linearity, model-calibration (mk/model.mk),
# logic-bench (mk/rtl.mk), pytest, signoff, pending.

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk
include mk/design.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/model.mk

.PHONY: main test deps gen gen-check pytest signoff pending

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# generated files: each generator writes its outputs beside itself
GENERATED := column/column.sp column/column_split.sp \
             benches/step.sp benches/disturb.sp benches/cycle.sp benches/energy.sp
gen:
	$(PYTHON) column/gen_column.py > column/column.sp
	$(PYTHON) column/gen_column.py --split > column/column_split.sp
	$(PYTHON) benches/gen_decks.py
	@if [ -f benches/gen_cosim.py ]; then $(PYTHON) benches/gen_cosim.py; fi

# rebuild every generated file into a scratch copy and compare: a stale committed file fails
gen-check:
	@rm -rf build/gen && mkdir -p build/gen
	@git ls-files -z | xargs -0 -I{} cp --parents {} build/gen/ 2>/dev/null || cp -r column benches cells build/gen/
	@$(MAKE) -s -C build/gen -f $(CURDIR)/Makefile gen PYTHON=$(PYTHON) > /dev/null
	@fail=0; for f in $(GENERATED) $$(cd build/gen && ls benches/column.sp benches/decide.sp benches/decide_short.sp benches/programs/*.prog 2>/dev/null); do \
	  if ! cmp -s "$$f" "build/gen/$$f"; then echo "gen-check: $$f differs from what its generator writes now"; fail=1; fi; \
	done; [ $$fail = 0 ] && echo "gen-check: every generated file is current"

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl layout
	@fail=0; for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; \
	  $(SIGNOFF) run $$c || fail=1; done; exit $$fail

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: deps gen-check rtl rtl-test rtl-synth logic-smoke pytest layout-lvs-klayout layout-drc-klayout kit-rules
	@$(MAKE) --no-print-directory signoff; rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

main: deps rtl
	$(SIGNOFF) sim signoff/macsum.toml column --corner tt
	$(SIGNOFF) sim signoff/macsum.toml step --corner tt
	$(PYTHON) benches/plot_step.py build/signoff/macsum.sim.step/spec/step/tt/run.log doc/step_tt.png --corner tt
