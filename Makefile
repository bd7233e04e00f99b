# Verdrop build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)

GDS_DIR := build/gds
SPICE_DIR := build/spice

.PHONY: all layouts views rules test pytest signoff characterise clean

all: layouts rules signoff

# build every layout and netlist from source
layouts:
	$(PYTHON) -m verdrop.build --gds $(GDS_DIR) --spice $(SPICE_DIR)

# refresh the committed netlists from a fresh build
views: layouts
	cp $(SPICE_DIR)/*.spice designs/primitives/

rules: layouts
	$(PYTHON) -m verdrop.rules $(GDS_DIR)/*.gds

pytest:
	$(PYTHON) -m pytest -v tests

test: layouts pytest rules signoff

signoff: layouts
	$(SIGNOFF) run signoff/ldo.toml

characterise: layouts
	$(PYTHON) -m verdrop.mirrors --spice $(SPICE_DIR)

clean:
	rm -rf build
