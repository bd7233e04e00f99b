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
PEX_DIR := build/pex
PEX_CELLS := verdrop_ldo verdrop_ldo_core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all env venv layouts extract sizing views rules test pytest signoff characterise pexcompare clean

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

# extract the regulator with capacitance everywhere and wire resistance on VIN and VOUT only.
# The core's resistor networks then lose their inner nodes, which leaves every dc and ac figure
# unchanged and makes the loop probes' ops about four times faster. verdrop_ldo keeps its full
# networks, because under the half_pass_fingers fault a dc op on the reduced ones did not
# converge (sf_cold, 2.0 V, 5 mA), which voided the run instead of failing the vout row.
extract: layouts
	@mkdir -p $(PEX_DIR)
	@for cell in $(PEX_CELLS); do \
		echo "extracting $$cell"; \
		PEX_CELL=$$cell PEX_GDS=$(GDS_DIR)/$$cell.gds PEX_SCHEMATIC=designs/ldo/$$cell.spice \
		PEX_OUT=$(PEX_DIR)/$$cell.spice PEX_WORK=$(PEX_DIR)/$$cell \
		magic -dnull -noconsole -rcfile $(MAGICRC) scripts/extract.tcl </dev/null >$(PEX_DIR)/$$cell.log 2>&1 \
			|| { tail -n 20 $(PEX_DIR)/$$cell.log; exit 1; }; \
		grep '^extract:' $(PEX_DIR)/$$cell.log; \
	done
	$(PYTHON) -m verdrop.regulator.netreduce $(PEX_DIR)/verdrop_ldo_core.spice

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

# two workers, one test file each, because some files share a module fixture and a run folder;
# each test's printed figures come in the summary at the end
pytest: $(STAMP) layouts sizing
	$(PYTHON) -m pytest -v -n 2 --dist loadfile -rP tests

test: layouts sizing pytest rules signoff

signoff: layouts sizing extract
	$(SIGNOFF) run signoff/ldo.toml

characterise: layouts sizing
	$(PYTHON) -m verdrop.mirrors --spice $(SPICE_DIR)
	$(PYTHON) -m verdrop.sizing --op $(SIZING_DIR)/op --out $(SIZING_DIR) --figures
	$(PYTHON) -m verdrop.sizing.facts
	$(PYTHON) -m verdrop.passdc
	$(PYTHON) -m verdrop.passdc --extracted

# own extraction against sign-off's rc extraction and the schematic, outside CI; the extracted
# lines come out of a copy of the configuration, or signoff extract would return the own netlist
pexcompare: $(STAMP) extract
	@mkdir -p build
	grep -v '^extracted = ' signoff/ldo.toml > build/ldo_rc.toml
	$(SIGNOFF) extract build/ldo_rc.toml verdrop_ldo
	$(PYTHON) -m verdrop.regulator.pexcompare --corners tt fs_hot --out build/pexcompare

clean:
	rm -rf build
