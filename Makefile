# Verdrop build, tests and sign-off

SYSTEM_PYTHON ?= python3
SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed.stamp
export PYTHONPATH := $(CURDIR)

GDS_DIR := build/gds
SPICE_DIR := build/spice

.PHONY: all env venv layouts views rules test pytest signoff characterise clean

all: layouts rules signoff

# stop at once on a missing tool or kit
env:
	@sh scripts/check-env

# rebuild the environment only when pyproject.toml changes
$(STAMP): pyproject.toml | env
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

venv: $(STAMP)

# build every layout and netlist from source
layouts: $(STAMP)
	$(PYTHON) -m verdrop.build --gds $(GDS_DIR) --spice $(SPICE_DIR)

# refresh the committed netlists from a fresh build
views: layouts
	cp $(SPICE_DIR)/*.spice designs/primitives/

rules: layouts
	$(PYTHON) -m verdrop.rules $(GDS_DIR)/*.gds

pytest: $(STAMP)
	$(PYTHON) -m pytest -v tests

test: layouts pytest rules signoff

signoff: layouts
	$(SIGNOFF) run signoff/ldo.toml

characterise: layouts
	$(PYTHON) -m verdrop.mirrors --spice $(SPICE_DIR)

clean:
	rm -rf build
