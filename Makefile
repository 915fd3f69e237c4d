# Nittank build, tests and recorded runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nittank.toml
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all setup build typical test pytest signoff pending records varactor-cv tune-sweep startup-pair bias-step stress clean

all: build

# Python packages the measurement code imports
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

build: build/ctrl/ctrl.spice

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

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# recorded runs, too long for CI; each writes its result, failures too, under doc/runs
records: varactor-cv tune-sweep startup-pair bias-step stress

varactor-cv: build
	$(PYTHON) scripts/record.py varactor-cv

tune-sweep: build
	$(PYTHON) scripts/record.py tune-sweep

startup-pair: build
	$(PYTHON) scripts/record.py startup-pair

bias-step: build
	$(PYTHON) scripts/record.py bias-step

stress: build
	$(PYTHON) scripts/record.py stress

clean:
	rm -rf build
