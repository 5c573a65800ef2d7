SIGNOFF_CONFIG := signoff/sbgr.toml
PYTHON := python3

.PHONY: all build op test deps signoff sweep clean

all: build

# the core netlist is typed out by its generator
build:
	$(PYTHON) circuits/gen_core.py

op: build
	signoff sim $(SIGNOFF_CONFIG) op --corner tt

deps:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest

test: build deps
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
