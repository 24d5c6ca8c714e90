# Dintrel

PYTHON ?= python3.11
VENV := build/venv
HDL21_VENV := build/venv-hdl21
PY := $(VENV)/bin/python
BLOCKS := $(sort $(wildcard blocks/*.toml))
CELLS := $(basename $(notdir $(BLOCKS)))
CONFIGS := signoff/primitives.toml signoff/delay_bias.toml
KITCONST_SOURCES := dintrel/kitconst.py dintrel/ngspice.py dintrel/kit.py dintrel/hand.py
TOOLS := magic netgen klayout ngspice openvaf signoff
BLOCK_GDS := build/gds/delay_bias.gds
PICTURE := doc/img/delay_bias-layout-klayout.png

.PHONY: all setup tools kit-constants views layout area check-geometry check-3sigma calibrate rc-check test pytest pending signoff clean

all: views

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH, and Dintrel needs it (see README.md)" >&2; exit 1; }; \
	done

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[dev]'
	touch $@

$(HDL21_VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet --disable-pip-version-check hdl21==7.0.0 sky130-hdl21==7.0.0 -e .
	touch $@

setup: tools $(VENV)/.installed $(HDL21_VENV)/.installed

# Extract the unit devices' EKV constants from the kit's tt models
kit-constants: setup
	$(PY) -m dintrel.kitconst --out views/kit_constants.toml

%/kit_constants.toml: $(KITCONST_SOURCES)
	mkdir -p $(@D)
	$(PY) -m dintrel.kitconst --out $@

# Write the views in place, then their layouts and LEF, and draw the block's layout for its page
views: setup
	$(MAKE) --no-print-directory layout VIEWS=views
	$(PY) -m dintrel.picture $(BLOCK_GDS) $(PICTURE)

# Build netlists and layouts from source; Magic runs only for a script that changed since it last ran
layout: setup
	$(MAKE) --no-print-directory $(VIEWS)/kit_constants.toml
	$(PY) -m dintrel.cli views --out $(VIEWS) $(BLOCKS)
	$(PY) -m dintrel.cli gds --views $(VIEWS) $(CELLS)

# Print the area of the block and of each of its subcells
area: setup
	$(PY) -m dintrel.area $(BLOCK_GDS)

# Check rings and pairs in the layouts that are built
check-geometry: setup
	$(PY) -m dintrel.geometry $(CELLS)

# Search the trim under the worst-case 3 sigma vector of gate offsets on the schematic, both resistor corners
check-3sigma: setup
	$(PY) benches/delay_bias/worst3s.py --jobs 2

# Calibrate the pair trim of 40 mismatch samples of the schematic at tt_3v30
calibrate: setup
	$(PY) -m dintrel.calibrate schematic --samples 40 --jobs 2

# Extract delay_bias with its wiring resistance from build/gds and compare the benches with the capacitance-only
# netlist at tt_3v30, on the cores in RC_CORES
RC_CORES ?= 4,5
rc-check: setup
	taskset -c $(RC_CORES) $(PY) benches/delay_bias/rcx.py --jobs 2

# Run the tests on every core, each worker in its own run folder
pytest: setup
	$(PY) -m pytest -q -n auto --dist worksteal tests

pending:
	@echo "signoff/pending, the open items:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending | sed 's/^/  /'

# Run the configurations side by side, because each leaves cores idle while its longest fault runs, then print
# their logs in turn
signoff: setup
	@mkdir -p build/logs && rm -f build/logs/signoff-*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff: running $$config, log in build/logs/signoff-$$name.log"; \
	  ( signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.status)" = 0 ] || status=1; \
	done; exit $$status

test: setup
	$(MAKE) --no-print-directory layout VIEWS=build/views
	$(MAKE) --no-print-directory check-geometry
	$(MAKE) --no-print-directory check-3sigma
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build/gds build/views build/logs build/signoff build/runs
