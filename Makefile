PYTHON ?= python3
CONFIG = signoff/llapipe.toml
CORNER ?= typical
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE = signoff/stage1_core.toml
SWEEPS = signoff/sweeps.toml
CROSSINGS = ff_low_hot ss_fast_passives ff_slow_passives
BENCHES = convert wakeup sleep settling stability startup gain_match

.PHONY: all rtl lint pytest signoff test convert instances $(BENCHES) layout extract drawn layout-picture crossings supply-ramp clean

all: rtl

rtl: build/rtl/controller

build/rtl/controller: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/controller.sv

lint: rtl/controller.sv
	yosys -q -p "read_slang --top controller rtl/controller.sv; synth -top controller" > /dev/null

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CORE)
	signoff run $(CONFIG)

test: pytest lint signoff

convert: rtl
	signoff sim $(CONFIG) convert --corner $(CORNER)

$(filter-out convert,$(BENCHES)): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

instances:
	$(PYTHON) benches/instances.py

layout: build/layout/stage1_core.gds

build/layout/stage1_core.gds: layout/stage1_core.py cells/stage1_core.spice cells/mdac.spice cells/ota.spice cells/cmfb.spice
	$(KLAYOUT) -r layout/stage1_core.py

extract: layout
	signoff extract $(CORE) stage1_core

drawn: layout
	signoff run $(CORE) --only drc,lvs,pex

layout-picture: layout
	$(KLAYOUT) -r layout/picture.py

# outside ci: logs in build/sweeps, results recorded in doc/design_notes.rst
crossings: rtl layout
	mkdir -p build/sweeps
	for bench in settling stability wakeup; do for corner in $(CROSSINGS); do \
		signoff sim $(SWEEPS) $$bench --corner $$corner > build/sweeps/$$bench.$$corner.log 2>&1; \
		tail -n 30 build/sweeps/$$bench.$$corner.log; done; done

supply-ramp: rtl
	mkdir -p build/sweeps
	for corner in typical slow_cold fast_hot; do \
		signoff sim $(SWEEPS) supply_ramp --corner $$corner > build/sweeps/supply_ramp.$$corner.log 2>&1; \
		tail -n 12 build/sweeps/supply_ramp.$$corner.log; done

clean:
	rm -rf build
