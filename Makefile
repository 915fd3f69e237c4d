# Nittank build, tests and recorded runs

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nittank.toml
CORE_CONFIG := signoff/core.toml
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# recorded runs; scripts/record.py names the benches and corners of each
RECORDS := varactor-cv tune-sweep startup-pair bias-step stress settle block-crossings crossings trim-mismatch \
	loaded-q trim-temperature trim-supply model-sweep trim-yield schematic-views iref-start tail-enable \
	vtune-load vtune-load-schematic noise-contributors lo-bands lo-sensitivity lo-toggle

.PHONY: all setup build typical test pytest signoff pending records $(RECORDS) datasheet clean

all: build

# Python packages the measurement code imports
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

build: build/ctrl/ctrl.spice build/layout/core.gds build/extracted/core_merged.spice build/model/nittank.osdi

build/model/nittank.osdi: model/nittank.va
	mkdir -p build/model
	openvaf model/nittank.va -o $@

# the drawn core; magic runs from the root and writes build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	test -s $@

# the extracted core with each transistor's fingers merged, which the whole-circuit benches simulate
build/extracted/core_merged.spice: build/layout/core.gds blocks/core.spice blocks/pair.spice blocks/varactor.spice blocks/bank.spice scripts/merge_fingers.py
	$(SIGNOFF) extract $(CORE_CONFIG) core
	$(PYTHON) scripts/merge_fingers.py build/extracted/core.spice $@

# the layout picture of the README, from the built GDS
doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

build/ctrl/ctrl.json: rtl/ctrl.sv scripts/ctrl_synth.tcl
	mkdir -p build/ctrl
	LIBERTY=$(LIBERTY) yosys -q -l build/ctrl/synth.log -c scripts/ctrl_synth.tcl

build/ctrl/ctrl.spice: build/ctrl/ctrl.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(CELLS_SPICE) $@

# the main job: the whole circuit at the typical corner
typical: setup build
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

# the tests and sign-off; only the last line SIGNOFF PASS is signed off
test: setup
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run whole, and either one failing fails the target
signoff: build
	status=0; $(SIGNOFF) run $(CONFIG) || status=1; $(SIGNOFF) run $(CORE_CONFIG) || status=1; exit $$status

pending:
	@cat signoff/pending

# recorded runs, too long for CI; each writes its result, failures too, under doc/runs
records: $(RECORDS)

$(RECORDS): build
	$(PYTHON) scripts/record.py $@

# the datasheet's plots, from doc/runs and the last signoff run in build/signoff
datasheet:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements-doc.txt
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build
