# Dintrel

PYTHON ?= python3.11
VENV := build/venv
HDL21_VENV := build/venv-hdl21
PY := $(VENV)/bin/python
BLOCKS := $(sort $(wildcard blocks/*.toml))
CELLS := $(basename $(notdir $(BLOCKS)))
CONFIGS := signoff/primitives.toml signoff/delay_bias.toml
TOOLS := magic netgen klayout ngspice openvaf signoff

.PHONY: all setup tools kit-constants views layout check-geometry check-3sigma test pytest pending signoff clean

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

# Write the views in place, then their layouts and LEF
views: setup kit-constants
	$(MAKE) --no-print-directory layout VIEWS=views

# Build netlists and layouts from source into build/views for the rebuilt check
layout: setup
	$(PY) -m dintrel.cli views --out $(VIEWS) $(BLOCKS)
	$(PY) -m dintrel.cli gds --views $(VIEWS) $(CELLS)

# Check rings and pairs in the layouts that are built
check-geometry: setup
	$(PY) -m dintrel.geometry $(CELLS)

# Search the trim under the worst-case 3 sigma vector of gate offsets on the schematic, both resistor corners
check-3sigma: setup
	$(PY) benches/delay_bias/worst3s.py --jobs 2

# Run the tests on every core, each worker in its own run folder
pytest: setup
	$(PY) -m pytest -q -n auto --dist worksteal tests

pending:
	@echo "signoff/pending, the open items:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending | sed 's/^/  /'

signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: setup
	$(MAKE) --no-print-directory layout VIEWS=build/views
	$(MAKE) --no-print-directory check-geometry
	$(MAKE) --no-print-directory check-3sigma
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build/gds build/views build/logs build/signoff build/runs
