# Crossings: runs outside CI
#
# Recorded in doc/crossings.md (included by the Makefile, or `make -f mk/crossings.mk TARGET` from the
# repository root). Each target reruns its simulations into build/crossings/ and rewrites its own
# section of doc/crossings.md through benches/crossings.py, failures too; it exits non-zero when a run could not
# run or a figure could not be read.
#   crossings       each block's shortest bench (bias, offset, step, disturb, cycle) at ss 1.0 V -20 C and at
#                   ff 1.0 V 85 C (signoff sim at a corner with --at)
#   mim-check       the kit's cap_cmim in AC against its value from the kit's documentation, for the precharge's
#                   5.6 x 5.6 um capacitor at the five corners (benches/mim_check.sp)
#   sa-noise        the sense amplifier's input-referred noise, an estimate from .noise (benches/sa_noise.sp)
#   cell-stability  read, write and disturb margins of the bitcell alone under mismatch, 40 samples at fs_cold
#                   and sf_cold (benches/cell_stability.sp)
#   mismatch-crossings  the offset bench under mismatch, 40 samples at sf_cold (sf 1.0 V -20 C)
#   mismatch-crossings-partial  its section from the samples finished so far (a run still going or stopped)
#   crossings-test  the tests of benches/crossings.py

PYTHON   ?= python3
SIGNOFF  ?= signoff
CROSS_JOBS ?= 2
CROSS    := build/crossings
CROSS_DOC := doc/crossings.md
CROSS_BENCHES := bias offset step disturb cycle
CROSS_CFG := signoff/macsum.toml
# the project's configuration with the benches these runs add (outside signoff/, so CI does not run it)
CROSS_EXTRA := benches/crossings.toml
CELL_CORNERS := fs_cold sf_cold
MISMATCH_CORNER := sf_cold
MISMATCH_SAMPLES := 40

.PHONY: crossings crossings-ss-cold crossings-ff-hot mim-check sa-noise cell-stability mismatch-crossings \
  mismatch-crossings-partial crossings-test

# one crossing: signoff sim at a corner, its supply and temperature moved with --at; the exit status is kept
crossings-ss-cold:
	@mkdir -p $(CROSS)
	-$(SIGNOFF) sim $(CROSS_CFG) $(CROSS_BENCHES) --corner ss_hot --at temp=-20 --samples 0 -j $(CROSS_JOBS) \
	  --out $(CROSS)/ss_cold > $(CROSS)/ss_cold.log 2>&1; echo $$? > $(CROSS)/ss_cold.rc

crossings-ff-hot:
	@mkdir -p $(CROSS)
	-$(SIGNOFF) sim $(CROSS_CFG) $(CROSS_BENCHES) --corner ff_cold --at vdd=1.0 --at temp=85 --samples 0 \
	  -j $(CROSS_JOBS) --out $(CROSS)/ff_hot > $(CROSS)/ff_hot.log 2>&1; echo $$? > $(CROSS)/ff_hot.rc

crossings: crossings-ss-cold crossings-ff-hot
	$(PYTHON) benches/crossings.py crossings $(CROSS) ss_cold ff_hot --doc $(CROSS_DOC) --command "make crossings"

mim-check:
	@mkdir -p $(CROSS)
	-$(SIGNOFF) sim $(CROSS_EXTRA) mim_check --corner tt,ss_hot,ff_cold,sf_cold,fs_cold --samples 0 \
	  -j $(CROSS_JOBS) --out $(CROSS)/mim > $(CROSS)/mim.log 2>&1; echo $$? > $(CROSS)/mim.rc
	$(PYTHON) benches/crossings.py mim $(CROSS)/mim --rc $(CROSS)/mim.rc --doc $(CROSS_DOC) --command "make mim-check"

# the five corners and the two crossings, at the count 0 and count 16 common modes
sa-noise:
	@mkdir -p $(CROSS)
	-( rc=0; \
	  $(SIGNOFF) sim $(CROSS_EXTRA) sa_noise --corner tt,ss_hot,ff_cold,sf_cold,fs_cold --at cnt=0,16 \
	    --samples 0 -j $(CROSS_JOBS) --out $(CROSS)/noise || rc=1; \
	  $(SIGNOFF) sim $(CROSS_EXTRA) sa_noise --corner ss_hot --at temp=-20 --at cnt=0,16 --samples 0 \
	    -j $(CROSS_JOBS) --out $(CROSS)/noise_ss_cold || rc=1; \
	  $(SIGNOFF) sim $(CROSS_EXTRA) sa_noise --corner ff_cold --at vdd=1.0 --at temp=85 --at cnt=0,16 \
	    --samples 0 -j $(CROSS_JOBS) --out $(CROSS)/noise_ff_hot || rc=1; exit $$rc ) > $(CROSS)/noise.log 2>&1; \
	  echo $$? > $(CROSS)/noise.rc
	@rm -rf $(CROSS)/noise_all && mkdir -p $(CROSS)/noise_all/spec/sa_noise && \
	  for d in noise noise_ss_cold noise_ff_hot; do cp -r $(CROSS)/$$d/spec/sa_noise/* $(CROSS)/noise_all/spec/sa_noise/ \
	  2>/dev/null; done; true
	$(PYTHON) benches/crossings.py noise $(CROSS)/noise_all --rc $(CROSS)/noise.rc --log $(CROSS)/noise.log \
	  --doc $(CROSS_DOC) --command "make sa-noise"

# 40 mismatch samples at each corner (the rows of benches/crossings.toml)
cell-stability:
	@mkdir -p $(CROSS)
	-$(SIGNOFF) sim $(CROSS_EXTRA) cell_stability --samples 40 -j $(CROSS_JOBS) --out $(CROSS)/cells \
	  > $(CROSS)/cells.log 2>&1; echo $$? > $(CROSS)/cells.rc
	$(PYTHON) benches/crossings.py cells $(CROSS)/cells $(CELL_CORNERS) --rc $(CROSS)/cells.rc --doc $(CROSS_DOC) \
	  --command "make cell-stability"

# the offset bench's mismatch rows at the cold skewed corner: each sample's residual, recalibration and drift
mismatch-crossings:
	@mkdir -p $(CROSS) && rm -f $(CROSS)/mismatch.rc
	-$(SIGNOFF) sim $(CROSS_CFG) offset --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) -j $(CROSS_JOBS) \
	  --out $(CROSS)/mismatch > $(CROSS)/mismatch.log 2>&1; echo $$? > $(CROSS)/mismatch.rc
	$(PYTHON) benches/crossings.py mismatch $(CROSS)/mismatch $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) \
	  --rc $(CROSS)/mismatch.rc --log $(CROSS)/mismatch.log --doc $(CROSS_DOC) --command "make mismatch-crossings"

mismatch-crossings-partial:
	$(PYTHON) benches/crossings.py mismatch $(CROSS)/mismatch $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) \
	  --partial --rc $(CROSS)/mismatch.rc --log $(CROSS)/mismatch.log --doc $(CROSS_DOC) \
	  --command "make mismatch-crossings"

crossings-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_crossings.py
