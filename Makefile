# lakcap

CONFIG := signoff/lakcap.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
BLOCKS := bias pfd cp cmbuf shift div outbuf vco

.PHONY: all setup blocks model loop plots model-params test unit signoff clean vco-curves FORCE

all: setup blocks model loop plots

setup:
	@echo "== python packages"
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# A missed row is reported and the run goes on. A bench that crashes or gives no figure stops it.
bench-%: FORCE
	@mkdir -p build
	@echo "== $* at tt"
	@$(SIM) $* --corner tt > build/make-$*.log 2>&1; status=$$?; cat build/make-$*.log; \
	if grep -q "not measured" build/make-$*.log; then echo "make: bench $* gave no figure for a row"; exit 1; fi; \
	if [ $$status -ne 0 ] && ! grep -q "^row .*, missed" build/make-$*.log; then echo "make: bench $* failed"; exit 1; fi; \
	grep "^row .*, missed" build/make-$*.log | sed 's/^/make: /' || true

blocks: $(addprefix bench-,$(BLOCKS))

model: bench-model

loop: bench-loop

# The logic bench's parameters, from the block runs of the model bench at tt
model-params:
	@echo "== model parameters at tt"
	-$(SIM) model --corner tt
	$(PYTHON) scripts/model_params.py build/signoff model/params_tt.svh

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
FORCE:
