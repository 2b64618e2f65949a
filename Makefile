PYTHON ?= python3
CONFIG = signoff/llapipe.toml
CORNER ?= typical
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE = signoff/stage1_core.toml
SWEEPS = signoff/sweeps.toml
CROSSINGS = ff_low_hot ss_fast_passives ff_slow_passives
BENCHES = convert wakeup sleep settling stability startup gain_match

.PHONY: all rtl lint pytest signoff test instances comparator comparator_offset offset_agreement $(BENCHES) layout extract drawn layout-picture crossings crossings-settling crossings-stability crossings-wakeup supply-ramp clean

all: rtl

rtl: build/rtl/controller

build/rtl/controller: rtl/controller.sv benches/controller_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/controller.sv benches/controller_cosim.sv

lint: rtl/controller.sv
	yosys -q -p "read_slang --top controller rtl/controller.sv; synth -top controller" > /dev/null

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CORE)
	signoff run $(CONFIG)

test: pytest lint signoff

# every bench simulates the drawn stage-1 core and runs the controller, so both are built first
$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# comparator deck, not a listed bench, so its run folders are built here
KIT_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
KIT_OSDI = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
KIT_GATES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
COMPARATOR_CELLS = cells/comparator.spice cells/phasegen.spice cells/refladder.spice
COMPARATOR_CORNERS = typical slow_cold fast_hot
COMPARATOR_SEEDS = 1 2 3 4 5 6 7 8 9 10

# process, passives, temperature and supply of each corner
typical.corner = tt typ tt 27 1.2
slow_cold.corner = ss wcs ss -40 1.08
fast_hot.corner = ff bcs ff 85 1.32

# $(1) corner, $(2) model suffix, $(3) seed
define comparator_deck
	set -- $($(1).corner); { \
	  head -n 1 benches/comparator.sp; \
	  echo ".lib $(KIT_MODELS)/cornerMOSlv.lib mos_$$1$(2)"; \
	  echo ".lib $(KIT_MODELS)/cornerMOShv.lib mos_$$1"; \
	  echo ".lib $(KIT_MODELS)/cornerRES.lib res_$$2$(2)"; \
	  echo ".lib $(KIT_MODELS)/cornerCAP.lib cap_$$2$(2)"; \
	  echo ".lib $(KIT_MODELS)/cornerHBT.lib hbt_$$2"; \
	  echo ".lib $(KIT_MODELS)/cornerDIO.lib dio_$$3"; \
	  echo ".option seed=$(3) method=gear reltol=1e-4"; \
	  echo ".temp $$4"; \
	  echo ".param vdd=$$5 vddd=$$5 vrefp=0.8 vrefn=0.4 vcm=0.6"; \
	  echo ".include $(KIT_GATES)"; \
	  for cell in $(COMPARATOR_CELLS); do echo ".include $(CURDIR)/$$cell"; done; \
	  tail -n +2 benches/comparator.sp; \
	} > $(@D)/run.sp
	{ echo 'set num_threads=1'; for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(KIT_OSDI)/$$model.osdi"; done; } > $(@D)/.spiceinit
	cd $(@D) && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
	! grep -q -i -E 'failed|too small|aborted' $(@D)/run.log || { echo "$(@D): the run or one of its measures failed"; exit 1; }
	grep -E '^[a-z0-9_]+ += ' $(@D)/run.log > $(@D)/figures.new
	grep -q '^probes_wrong ' $(@D)/figures.new || { echo "$(@D): the deck ended without its figures"; exit 1; }
	mv $(@D)/figures.new $@
	grep -E '^(err|decide|probes)' $@
endef

comparator: $(COMPARATOR_CORNERS:%=build/comparator/%/figures.txt)

build/comparator/%/figures.txt: benches/comparator.sp $(COMPARATOR_CELLS)
	mkdir -p $(@D)
	$(call comparator_deck,$*,,1)

# sigma of the zero-tap threshold over the seeds, each phase about its own mean, then pooled
comparator_offset: $(COMPARATOR_SEEDS:%=build/comparator/mismatch_%/figures.txt)
	cat $^ | awk '$$1 ~ /^err_zero_[12]_mv$$/ { n[$$1]++; s[$$1] += $$3; q[$$1] += $$3 * $$3 } \
	  END { for (k in n) { ss += q[k] - s[k] * s[k] / n[k]; dof += n[k] - 1 }; \
	  printf "offset_sigma_mv = %.2f\n", sqrt(ss / dof) }' | tee build/comparator/offset.txt

# the model's zero-tap sigma over its draws 1 to 10 at typical against the transient's over the seeds
MODEL_OFFSET = build/model_offset
offset_agreement: $(COMPARATOR_SEEDS:%=build/comparator/mismatch_%/figures.txt) rtl layout
	signoff sim $(CONFIG) model --corner typical --samples 10 --out $(MODEL_OFFSET) > $(MODEL_OFFSET).log 2>&1
	$(PYTHON) benches/offset_agreement.py $(MODEL_OFFSET) build/comparator | tee build/comparator/agreement.txt

build/comparator/mismatch_%/figures.txt: benches/comparator.sp $(COMPARATOR_CELLS)
	mkdir -p $(@D)
	$(call comparator_deck,typical,_mismatch,$*)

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
# make -j3 crossings runs the three benches side by side, each over the crossing corners in turn
crossings: crossings-settling crossings-stability crossings-wakeup

crossings-settling crossings-stability crossings-wakeup: crossings-%: rtl layout
	mkdir -p build/sweeps
	for corner in $(CROSSINGS); do \
		signoff sim $(SWEEPS) $* --corner $$corner > build/sweeps/$*.$$corner.log 2>&1; \
		grep -E "^$* $$corner: " build/sweeps/$*.$$corner.log | tee build/sweeps/$*.$$corner.figures; done

supply-ramp: rtl layout
	mkdir -p build/sweeps
	for corner in typical slow_cold fast_hot; do \
		signoff sim $(SWEEPS) supply_ramp --corner $$corner > build/sweeps/supply_ramp.$$corner.log 2>&1; \
		grep -E "^supply_ramp $$corner: " build/sweeps/supply_ramp.$$corner.log | tee build/sweeps/supply_ramp.$$corner.figures; done

clean:
	rm -rf build

# controller through the stock OpenROAD flow, work folders in build/flow
.PHONY: flow
flow:
	signoff sim $(CONFIG) flow

.PHONY: controller
controller:
	signoff sim $(CONFIG) controller

# starting points of the model's stage and comparator decks: each corner's operating points without mismatch
.PHONY: model-guesses
model-guesses: layout
	for corner in typical slow_cold fast_hot; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/guesses/$$corner > build/guesses.$$corner.log 2>&1 || exit 1; done
	PYTHONPATH=. $(PYTHON) benches/error_model.py guesses build/guesses typical slow_cold fast_hot

# datasheet plots from the convert and wakeup runs at typical and the model's 200 draws at fast_hot
# needs matplotlib (requirements-plots.txt), which ci does not install
PLOT_RUNS = build/plots
.PHONY: plots
plots: rtl layout
	signoff sim $(CONFIG) convert --corner typical --out $(PLOT_RUNS)/convert > $(PLOT_RUNS).convert.log 2>&1
	signoff sim $(CONFIG) wakeup --corner typical --out $(PLOT_RUNS)/wakeup > $(PLOT_RUNS).wakeup.log 2>&1
	signoff sim $(CONFIG) model --corner fast_hot --samples 200 --out $(PLOT_RUNS)/model > $(PLOT_RUNS).model.log 2>&1
	$(PYTHON) doc/plots.py $(PLOT_RUNS)/convert/spec/convert/typical $(PLOT_RUNS)/wakeup/spec/wakeup/typical $(PLOT_RUNS)/model/spec/model fast_hot
