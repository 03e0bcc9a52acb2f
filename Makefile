SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SPEC := specs/phase_weight.yaml
SIGNOFF_CONFIG := signoff/phase_weight.toml

define stage
	@start=$$(date +%s); $(2); echo "stage $(1): $$(( $$(date +%s) - start )) s"
endef

.PHONY: all venv sizing cells test-unit test-built signoff check clean

all: cells

$(PYTHON): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

build/sizing/sizing.json: $(PYTHON) $(SPEC) dartile/sizing.py dartile/kit.py dartile/spec.py
	$(PYTHON) -m dartile.spec specs/phase_weight.yaml specs/gain_weight.yaml
	$(PYTHON) -m dartile.sizing $(SPEC) --out build/sizing

sizing: build/sizing/sizing.json

CELLS := $(shell sed -n 's/^    "\([a-z0-9_]*\)": "dartile\.primitives\..*/\1/p' dartile/build.py)
VIEWS := $(foreach cell,$(CELLS),build/gds/$(cell).gds build/spice/$(cell).spice)
SOURCES := $(wildcard dartile/*.py dartile/primitives/*.py)

$(VIEWS) &: build/sizing/sizing.json $(SOURCES)
	$(PYTHON) -m dartile.build --sizing build/sizing/sizing.json --out build

cells: $(VIEWS)

test-unit: $(PYTHON)
	$(PYTHON) -m pytest -q -m "not built" tests

test-built: cells
	$(PYTHON) -m pytest -q -m built tests

signoff: cells
	signoff run $(SIGNOFF_CONFIG)

check:
	$(call stage,unit tests,$(MAKE) --no-print-directory test-unit)
	$(call stage,make,$(MAKE) --no-print-directory all)
	$(call stage,view tests,$(MAKE) --no-print-directory test-built)
	$(call stage,signoff run,$(MAKE) --no-print-directory signoff)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
