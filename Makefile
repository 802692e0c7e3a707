# lakcap

CONFIG := signoff/lakcap.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all blocks model loop plots model-params test unit signoff clean

all: blocks loop plots

blocks:
	@for bench in bias pfd cp cmbuf shift div outbuf vco; do \
	  echo "== $$bench at tt"; $(SIM) $$bench --corner tt || exit 1; done

model:
	@echo "== model at tt"
	$(SIM) model --corner tt

loop:
	@echo "== loop at tt"
	$(SIM) loop --corner tt

# The logic bench's parameters, from the block runs of the model bench at tt
model-params:
	@echo "== model parameters at tt"
	-$(SIM) model --corner tt
	$(PYTHON) scripts/model_params.py build/signoff model/params_tt.svh

plots:
	$(PYTHON) scripts/plots.py build/signoff doc

test: unit signoff

unit:
	@echo "== unit tests"
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff run"
	signoff run $(CONFIG)

clean:
	rm -rf build spec
