# lakcap

CONFIG := signoff/lakcap.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all blocks loop plots test unit signoff clean vco-curves

all: blocks loop plots

blocks:
	@for bench in bias pfd cp cmbuf shift div outbuf vco; do \
	  echo "== $$bench at tt"; $(SIM) $$bench --corner tt || exit 1; done

loop:
	@echo "== loop at tt"
	$(SIM) loop --corner tt

plots:
	$(PYTHON) scripts/plots.py build/signoff doc

vco-curves:
	@echo "== vco tuning curves at tt, -40, 27 and 125 C"
	$(PYTHON) scripts/vco_curves.py

test: unit signoff

unit:
	@echo "== unit tests"
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff run"
	signoff run $(CONFIG)

clean:
	rm -rf build spec
