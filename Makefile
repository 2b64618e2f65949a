PYTHON ?= python3
CONFIG = signoff/llapipe.toml
CORNER ?= typical
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE = signoff/stage1_core.toml
BENCHES = convert wakeup sleep settling stability startup gain_match

.PHONY: all rtl lint pytest signoff test convert instances $(BENCHES) layout extract drawn layout-picture clean

all: rtl

rtl: build/rtl/controller

build/rtl/controller: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/controller.sv

lint: rtl/controller.sv
	yosys -q -p "read_slang --top controller rtl/controller.sv; synth -top controller" > /dev/null

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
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

clean:
	rm -rf build
