# lakcap

CONFIG := signoff/lakcap.toml
CONFIGS := $(CONFIG) signoff/cpbuf.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
BLOCKS := bias pfd pfdskew lockdet cp cmbuf shift div outbuf vco

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup benches layout extracted layout-png filter-area blocks model loop plots model-params test unit signoff crossings clean vco-curves FORCE

# Independent benches run side by side, one a core, the longest first
JOBS ?= $(shell nproc)

all: setup
	$(MAKE) -j$(JOBS) --output-sync=target benches
	$(MAKE) plots

benches: loop model blocks extracted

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

# A Tcl error in a Magic script still exits 0, so a missing GDS is what fails the target
layout:
	@echo "== layout of cpbuf"
	rm -rf build/layout
	$(MAGIC) layout/pump_logic.tcl < /dev/null
	$(MAGIC) layout/pump_core.tcl < /dev/null
	$(MAGIC) layout/pump_amp.tcl < /dev/null
	$(MAGIC) layout/pump.tcl < /dev/null
	$(MAGIC) layout/buffer.tcl < /dev/null
	$(MAGIC) layout/cpbuf.tcl < /dev/null
	test -f build/layout/cpbuf.gds

# Magic's netlist of the drawn cell through signoff, reduced for simulation: parallel fingers merged and
# couplings under 0.5 fF to ground, which cut the pump bench's transient to a third
extracted: layout
	rm -rf build/extracted
	signoff extract layout/extract.toml cpbuf
	$(PYTHON) -m lakcap.netlist build/extracted/cpbuf.spice build/extracted/cpbuf.reduced.spice 5e-16

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# The multiplier gear's filter area against a passive filter of the same response
filter-area: layout
	$(PYTHON_EXE) scripts/filter_area.py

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

test: unit extracted signoff

unit:
	@echo "== unit tests"
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and a failed one fails the target after the others have run. signoff runs five
# benches side by side for every eight cores, at least two. Static phase samples averaged 33.0 CPU seconds with
# eight ngspice runs side by side on the eight cores, 23.7 s with four and 22.4 s with two, and the three loop
# benches, the longest, hold three places for most of the run.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); j=$$((n * 5 / 8)); echo $$((j < 2 ? 2 : j)))

signoff:
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config ($(SIGNOFF_JOBS) benches at a time)"; \
	signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

# Each block bench once at each crossing of the ranges, outside CI. A missed row is reported and the
# run goes on; a bench that crashes or gives no figure is listed at the end and fails the target.
CROSSINGS := ss_cold ff_hot_low ss_lowrc ff_highrc

crossings: FORCE
	@mkdir -p build/crossings
	@broken=""; \
	for bench in $(BLOCKS); do for corner in $(CROSSINGS); do \
	  log=build/crossings/$$bench-$$corner.log; \
	  echo "== $$bench at $$corner"; \
	  /usr/bin/time -f "cpu: %U s user, %S s sys" -o $$log.time signoff sim crossings/crossings.toml $$bench --corner $$corner > $$log 2>&1; status=$$?; \
	  cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/run.log $$log.run 2>/dev/null; \
	  cat $$log $$log.time; \
	  if grep -q "not measured" $$log || { [ $$status -ne 0 ] && ! grep -q "^row .*, missed" $$log; }; then broken="$$broken $$bench/$$corner"; fi; \
	  grep "^row .*, missed" $$log | sed 's/^/make: /' || true; \
	done; done; \
	if [ -n "$$broken" ]; then echo "make: no run or no figure:$$broken"; exit 1; fi

clean:
	rm -rf build spec
FORCE:
