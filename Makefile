PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/converter.toml
CORNER ?= tt
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := $(shell sed -n 's/^set blocks {\(.*\)}$$/\1/p' layout/core.tcl)

MODEL_SOURCE := model/converter.va

.PHONY: setup transfer test known-answer model model-records records-temperature layout counter pictures signoff pending blocks crossings drift-mismatch flow flow-picture datasheet clean

# system and python packages; the kit, ngspice and signoff come with the machine
setup:
	@if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
		apt-get update -qq && apt-get install -y -qq make patch >/dev/null; fi
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@for tool in ngspice magic netgen klayout iverilog vvp openroad yosys openvaf $(SIGNOFF); do \
		command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "the sky130A kit is not under PDK_ROOT"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "the OpenROAD flow is not under FLOW_HOME"; exit 1; }

# the main job builds the model and the drawn blocks it simulates; SAMPLES=10 adds the mismatch samples
SAMPLES ?= 0

transfer: setup model layout
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNER) --samples $(SAMPLES)

test: setup known-answer model layout counter signoff

known-answer:
	$(PYTHON) -m pytest -q tests

model: build/model/converter.osdi

build/model/converter.osdi: $(MODEL_SOURCE)
	@mkdir -p build/model
	openvaf $(MODEL_SOURCE) -o $@

# the model's transfer at every corner and a load step, with each corner's parameters from the model bench, outside CI
RECORD_CORNERS := tt ss_cold ff_hot

model-records: model layout
	@mkdir -p build/records
	@for corner in $(RECORD_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner || exit 1; \
		cp build/signoff/converter.sim.model/spec/model/$$corner/parameters.spice build/records/parameters_$$corner.spice; \
		echo "build/records/parameters_$$corner.spice: $(SIGNOFF) sim $(CONFIG) model --corner $$corner"; done
	$(PYTHON) -m measure.records build/records $(RECORD_CORNERS)

# GDS of an earlier run are removed first, since Magic exits 0 after a script error. The whole
# converter is extracted by signoff and each of its junctions counted once (layout/junctions.py).
layout:
	@mkdir -p build/layout && rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@for block in $(DRAWN) converter; do test -s build/layout/$$block.gds || { echo "layout: $$block.gds was not written"; exit 1; }; done
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/antenna.tcl > build/layout/antenna.log 2>&1 || { tail -20 build/layout/antenna.log; exit 1; }
	@grep -A2 'Antenna violation' build/layout/antenna.log; status=0; for block in $(DRAWN) converter; do \
		grep -qx "antenna violations of $$block: 0" build/layout/antenna.log || { echo "layout: $$block fails or misses the antenna check"; status=1; }; done; exit $$status
	$(SIGNOFF) extract signoff/converter_top.toml converter
	$(PYTHON) layout/junctions.py build/extracted/converter.spice build/extracted/converter_counted.spice

# the counter read by Icarus and by Yosys, and its two benches compiled
COUNTER_BENCHES := counter_bench reset_test

counter:
	@mkdir -p build/counter
	@for top in $(COUNTER_BENCHES); do \
		iverilog -g2012 -Wall -s $$top -o build/counter/$$top.vvp benches/counter/$$top.sv rtl/counter.sv || exit 1; done
	yosys -q -p 'read_slang rtl/counter.sv; hierarchy -check -top counter; proc; check -assert'

# small pictures of the drawn blocks for the documents
pictures: layout
	$(PYTHON_EXE) layout/picture.py build/layout doc/layout $(DRAWN) converter

# every configuration is run, the converter last; each verdict is its run's last line
signoff:
	@status=0; for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		$(SIGNOFF) run $$config || status=1; echo; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# plots of the last sign-off run and the model's records, for doc/datasheet.rst
datasheet:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r doc/requirements.txt
	PYTHONPATH=. $(PYTHON) doc/figures.py

BLOCK_BENCHES = $(shell awk '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name = / {gsub(/"/, "", $$3); print $$3; bench = 0}' signoff/fragments/blocks_*.toml)

blocks: setup model
	@for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# slow and cold, fast and hot at low supply, and the passives against the transistors, outside CI
CROSSINGS := signoff/crossings/converter.toml

crossings: setup model layout
	@for bench in $(BLOCK_BENCHES) function; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold || exit 1; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at temp=125 --at vdd=1.62 || exit 1; \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner ss_cold_rc_low || exit 1; \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner ff_hot_rc_high || exit 1; done

# zero-input rate and dead time at four temperatures at every corner, and the noise estimate, for the datasheet, outside CI
records-temperature: setup model layout
	$(SIGNOFF) sim $(CONFIG) idle deadtime --corner tt,ss_cold,ff_hot --at temp=-40,27,85,125 --samples 0 --out build/records/temperature
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss_cold,ff_hot --out build/records/noise

# gain drift of 30 mismatch samples at every point of gain_drift, outside CI
drift-mismatch: setup model
	$(SIGNOFF) sim $(CONFIG) drift --corner tt --samples 30 --at temp=-40,125 --at vdd=1.62,1.98
	$(PYTHON) -m measure.sweep build/signoff/converter.sim.drift/spec/drift gain_drift_pct 1.5

# the counter through the stock OpenROAD flow; CI runs it once, as the flow bench of signoff
flow: setup
	bash flow/run.sh

# the routed counter's picture, from the last flow run
flow-picture:
	$(PYTHON_EXE) layout/picture.py --levels 1 build/flow doc/layout counter

clean:
	rm -rf build
