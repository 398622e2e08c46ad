# The column's real-number model (model/) and its benches. Included by the top Makefile; run from the root.
#   model-test   the tests of the model bench, the yield bench and the model in Icarus (tests/test_model.py,
#                tests/test_yield.py; about 15 s; `make pytest` runs them too)
#   model-tt     the model bench at typical: block simulations, the model against the step deck, counts 0..16
#                (signoff sim, about 8 minutes on one core)
#   yield-sim    the yield bench at ss_hot: 10,000 model samples, sigmas from block simulations under the kit's
#                mismatch library (signoff sim, two cores)
# signoff runs both benches in `signoff run signoff/macsum.toml` (rows model_agreement and yield).

PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: model-test model-tt yield-sim

model-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_model.py tests/test_yield.py

model-tt: rtl layout
	$(SIGNOFF) sim signoff/macsum.toml model --corner tt --out build/model/tt

yield-sim: rtl layout
	$(SIGNOFF) sim signoff/macsum.toml yield --corner ss_hot --out build/model/yield
