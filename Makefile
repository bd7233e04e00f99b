# Verdrop build, tests and sign-off

SYSTEM_PYTHON ?= python3
SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed.stamp
export PYTHONPATH := $(CURDIR)

GDS_DIR := build/gds
SPICE_DIR := build/spice
SIZING_DIR := build/sizing
LDO_DIR := build/ldo

.PHONY: all env venv layouts sizing views rules test pytest signoff characterise clean

all: layouts sizing rules signoff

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

# build every layout and netlist from source, the regulator from its placement description
layouts: $(STAMP)
	$(PYTHON) -m verdrop.build --gds $(GDS_DIR) --spice $(SPICE_DIR)
	$(PYTHON) -m verdrop.compiler designs/ldo/ldo.toml --spice $(LDO_DIR) --gds $(GDS_DIR)

# sweep the device fingers at every corner and write the sizing file
sizing: $(STAMP)
	$(PYTHON) -m verdrop.sizing.devices --out $(SIZING_DIR)/op
	$(PYTHON) -m verdrop.sizing --op $(SIZING_DIR)/op --out $(SIZING_DIR)

# refresh the committed netlists and sizing file from a fresh build
views: layouts sizing
	cp $(SPICE_DIR)/*.spice designs/primitives/
	cp $(LDO_DIR)/*.spice designs/ldo/
	cp $(SIZING_DIR)/sizing.toml designs/ldo/sizing.toml

rules: layouts
	$(PYTHON) -m verdrop.rules $(GDS_DIR)/*.gds

pytest: $(STAMP) sizing
	$(PYTHON) -m pytest -v -s tests

test: layouts sizing pytest rules signoff

signoff: layouts sizing
	$(SIGNOFF) run signoff/ldo.toml

characterise: layouts sizing
	$(PYTHON) -m verdrop.mirrors --spice $(SPICE_DIR)
	$(PYTHON) -m verdrop.sizing --op $(SIZING_DIR)/op --out $(SIZING_DIR) --figures
	$(PYTHON) -m verdrop.sizing.facts
	$(PYTHON) -m verdrop.passdc
	$(PYTHON) -m verdrop.passdc --extracted

clean:
	rm -rf build
