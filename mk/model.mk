# The column's real-number model (model/) and its benches. Included by the top Makefile; run from the root.
#   model-test   the tests of the model bench, the yield bench, the records and the model in Icarus
#                (tests/test_model.py, tests/test_yield.py, tests/test_model_records.py; about 15 s; `make pytest`
#                runs them too)
#   model-tt     the model bench at typical: block simulations, the model against the step deck, counts 0..16
#                (signoff sim, about 12 minutes, two ngspice processes while the capacitance decks run)
#   yield-sim    the yield bench at ss_hot: 10,000 model samples, sigmas from block simulations under the kit's
#                mismatch library (signoff sim, two cores)
# signoff runs both benches in `signoff run signoff/macsum.toml` (rows model_agreement and yield).

PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: model-test model-tt yield-sim

model-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_model.py tests/test_yield.py tests/test_model_records.py

model-tt: rtl layout
	$(SIGNOFF) sim signoff/macsum.toml model --corner tt --out build/model/tt

yield-sim: rtl layout
	$(SIGNOFF) sim signoff/macsum.toml yield --corner ss_hot --out build/model/yield

# Long records on the model (benches/model_records.py, model/tb_records.sv), written into doc/model.md, failures
# too. They read the parameter files of the runs above: run model-tt or yield-sim first.
#   model-linearity    every P and S at typical (parameters of model-tt)
#   model-calibration  the search over 100,000 mismatch samples at ss_hot (parameters of yield-sim)
LIN_PARAMS ?= build/model/tt/spec/model/tt/model_params.txt
CAL_PARAMS ?= build/model/yield/spec/yield/ss_hot/model_params.txt
CAL_SAMPLES ?= 100000

.PHONY: model-linearity model-calibration

model-linearity:
	$(PYTHON) benches/model_records.py linearity --params $(LIN_PARAMS) --doc doc/model.md \
	  --command "make model-linearity"

model-calibration:
	$(PYTHON) benches/model_records.py calibration --params $(CAL_PARAMS) --samples $(CAL_SAMPLES) \
	  --doc doc/model.md --command "make model-calibration"
