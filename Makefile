SIGNOFF_CONFIG := signoff/sbgr.toml
CORE_CONFIG := signoff/sbgr_core.toml
SKEW_CONFIG := signoff/sbgr_skew.toml
PYTHON := python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all build layout layout-png op logic test deps signoff flow datasheet skew mismatch-groups start-long en-mismatch clean

all: build layout

# the core netlist is typed out by its generator
build:
	$(PYTHON) circuits/gen_core.py

# the drawn core, with the kit's KLayout python; the GDS stays in build/
layout: build
	$(PYTHON_EXE) layout/sbgr_core.py

layout-png: layout
	$(PYTHON_EXE) layout/plot.py

op: build layout
	signoff sim $(SIGNOFF_CONFIG) op --corner tt

# trim register testbench and reset test in Icarus
logic:
	mkdir -p build/logic
	cd build/logic && bash ../../benches/logic/run.sh

deps:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q klayout
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

test: build deps
	$(PYTHON) -m pytest -q tests

signoff: build layout
	signoff run $(SIGNOFF_CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(SKEW_CONFIG)

# the trim register through the OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh build/flow

# the datasheet plots from the last signoff run; RUN names another run's folder, and
# DATASHEET_OPTIONS=--without-model draws the others while the model testbench is missing
RUN ?= build/signoff/sbgr
datasheet: deps
	$(PYTHON) doc/datasheet.py $(RUN) $(DATASHEET_OPTIONS)

# the crossed corners, then doc/crossings.md from that run's table, also when rows fail
skew: build layout deps
	signoff run $(SKEW_CONFIG) || status=$$?; \
	$(PYTHON) doc/crossings.py build/signoff/sbgr_skew && exit $${status:-0}

# mismatch on one device group at a time, outside CI
mismatch-groups: build
	$(PYTHON) benches/mismatch_groups.py -j 4

# start-up sweeps that CI does not run (signoff/long/sbgr_start_long.toml): the 10 us ramp over the
# 30 mismatch samples at slow_cold, and the ramp at ff with wcs passives, -40 C and 1.32 V;
# doc/notes/partial_state.md records the results of both targets, failures too
start-long: build layout
	signoff run signoff/long/sbgr_start_long.toml

# en raised on a settled supply over the same 30 samples at slow_cold, pins 1000 and -40 C
en-mismatch: build layout
	signoff sim $(SIGNOFF_CONFIG) en_start --corner slow_cold --samples 30 --at code=8 --at temp=-40 --out build/en_mismatch

clean:
	rm -rf build
