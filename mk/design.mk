# Design tables and sizing
#
# The design/ folder. Include from the top Makefile, or run `make -f mk/design.mk TARGET` from the
# repository root. Paths are relative to the root.
#   design-tables  ngspice sweeps (at most 2 runs at once, one thread each) -> design/tables/*.csv; reads the
#                  built sizes from cells/*.sp and includes some cells, so rerun it after a cell changes
#   design-size    the leaves as built (cells/*.sp) against their budgets, from the tables -> design/sizing.md;
#                  stops when a device it names is missing or the tables were made from other cells
#   design-plots   the tables' main curves -> design/plots/*.png
#   design-test    the measurement and sizing functions' tests, and those of benches/plot_step.py

PYTHON ?= python3
DESIGN_JOBS ?= 2

.PHONY: design-tables design-size design-plots design-test

design-tables:
	$(PYTHON) design/sweep.py --out design/tables --work design/build --jobs $(DESIGN_JOBS)

design-size:
	$(PYTHON) design/size.py --tables design/tables --out design/sizing.md

design-plots:
	$(PYTHON) design/plot.py --tables design/tables --out design/plots

design-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_design.py tests/test_plot_step.py
