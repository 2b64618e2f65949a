PYTHON ?= python3
CONFIG = signoff/llapipe.toml
CORNER ?= typical
BENCHES = convert wakeup sleep settling stability startup gain_match

.PHONY: all rtl lint pytest signoff test convert instances $(BENCHES) clean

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

clean:
	rm -rf build
