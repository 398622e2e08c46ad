# Drawn cells
#
# Included by the Makefile. Run from the project's root.
#   make layout              draw every cell with gdstk into build/layout/<cell>.gds (layout/draw.py)
#   make layout-lvs-klayout  the kit's KLayout LVS deck on each drawn cell against its schematic; fails on a
#                            mismatch or a missing report (layout/klayout_lvs.py)
#   make kit-rules           the project's own measure of LU.b and the wide-line spacing rules on the drawn
#                            cells (layout/kit_rules.py)
#   make layout-drc-klayout  the kit's KLayout DRC (main and extra rules, no density) on the parts of sense_amp
#                            drawn alone, which no signoff configuration holds; fails on any violation
#   make layout-png          doc/layout_<cell>.png of the cells that the datasheet shows (layout/png.py)
# signoff's own drc, lvs and pex run in `signoff run signoff/precharge.toml` and `signoff run
# signoff/sense_amp.toml`, which need `make layout` first.

PYTHON        ?= python3
# run_lvs.py imports the klayout module, which the EDA python has
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

LAYOUT_CELLS := precharge sense_amp sa_inv sa_nand2 sa_insel sa_outlatch
LAYOUT_PARTS := sa_inv sa_nand2 sa_insel sa_outlatch
KIT_DRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_PNG   := doc/layout_precharge.png doc/layout_sense_amp.png

.PHONY: layout layout-lvs-klayout layout-drc-klayout kit-rules layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/draw.py cells/sense_amp.sp
	$(PYTHON) layout/draw.py --out build/layout $(LAYOUT_CELLS)

layout-lvs-klayout: layout
	@fail=0; for c in $(LAYOUT_CELLS); do \
	  $(PYTHON) layout/klayout_lvs.py $$c --python $(KLAYOUT_PYTHON) || fail=1; \
	done; exit $$fail

# run_drc.py exits 1 on a violation; a run that leaves no report fails too
layout-drc-klayout: layout
	@mkdir -p build/layout/kdrc; fail=0; for c in $(LAYOUT_PARTS); do d=build/layout/kdrc/$$c; rm -rf $$d; \
	  if $(KLAYOUT_PYTHON) $(KIT_DRC) --path=build/layout/$$c.gds --topcell=$$c --run_dir=$$d --no_density \
	      --mp=1 > $$d.log 2>&1 && ls $$d/*.lyrdb > /dev/null 2>&1; then echo "kit DRC $$c: no violation"; \
	  else echo "kit DRC $$c: FAIL (see $$d.log)"; fail=1; fi; done; exit $$fail

kit-rules: layout
	$(PYTHON) layout/kit_rules.py $(LAYOUT_GDS)

layout-png: layout
	$(PYTHON) layout/png.py build/layout/precharge.gds doc/layout_precharge.png
	$(PYTHON) layout/png.py build/layout/sense_amp.gds doc/layout_sense_amp.png
