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

.PHONY: all venv sizing cells macros floorplan test-unit test-built signoff shape-views \
	signoff-shapes shapes antenna gradient test-gradient veriloga test-views datasheet \
	test-datasheet yield check clean

all: cells macros

$(PYTHON): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

build/sizing/sizing.json: $(PYTHON) $(SPEC) dartile/sizing.py dartile/kit.py dartile/spec.py
	$(PYTHON) -m dartile.spec specs/phase_weight.yaml specs/gain_weight.yaml
	$(PYTHON) -m dartile.sizing $(SPEC) --out build/sizing

sizing: build/sizing/sizing.json

# each cell's views under its name in the macro, as MACRO_CELL
MACRO := $(basename $(notdir $(SPEC)))
CELLS := $(shell sed -n 's/^    "\([a-z0-9_]*\)": "dartile\.primitives\..*/\1/p' dartile/build.py)
VIEWS := $(foreach cell,$(CELLS),build/gds/$(MACRO)_$(cell).gds build/spice/$(MACRO)_$(cell).spice)
SOURCES := $(wildcard dartile/*.py dartile/primitives/*.py)
DECKS := $(wildcard benches/*.sp)

$(VIEWS) &: build/sizing/sizing.json $(SOURCES)
	$(PYTHON) -m dartile.build --sizing build/sizing/sizing.json --out build

cells: $(VIEWS)

# the macros: phase-weight on the shared sizing, gain-weight sized on its own;
# the build writes each macro's LEF and xschem symbol beside its GDS
MACRO_VIEWS := $(foreach view,gds/phase_weight.gds spice/phase_weight.spice \
	lef/phase_weight.lef symbol/phase_weight.sym,build/$(view))
GAIN_VIEWS := $(foreach view,gds/gain_weight.gds spice/gain_weight.spice \
	lef/gain_weight.lef symbol/gain_weight.sym,build/gain_weight/$(view))

VIEW_SOURCES := dartile/views/lef.py dartile/views/symbol.py

$(MACRO_VIEWS) &: $(VIEWS) $(SPEC) $(DECKS) $(VIEW_SOURCES)
	$(PYTHON) -m dartile build $(SPEC) --out build --sizing build/sizing/sizing.json

$(GAIN_VIEWS) &: $(PYTHON) specs/gain_weight.yaml $(SOURCES) $(DECKS) $(VIEW_SOURCES)
	$(PYTHON) -m dartile build specs/gain_weight.yaml --out build/gain_weight

macros: $(MACRO_VIEWS) $(GAIN_VIEWS)

floorplan: $(MACRO_VIEWS)
	$(PYTHON) -m dartile.floorplan build/gds/phase_weight.gds build/floorplan.png

# the shape sweep: each shape of tests/cases/shapes is built into
# build/shapes/NAME and signed off through signoff/shape.toml; CI runs the
# shapes of the list up to 7 bits
SHAPES := $(sort $(basename $(notdir $(wildcard tests/cases/shapes/*.yaml))))
CI_SHAPES := $(sort $(basename $(notdir $(shell grep -l '^resolution: [2-7]$$' tests/cases/shapes/*.yaml))))
SHAPE_VIEWS := $(foreach shape,$(SHAPES),build/shapes/$(shape)/gds/$(shape).gds)

define shape_rule
build/shapes/$(1)/gds/$(1).gds: tests/cases/shapes/$(1).yaml $(SOURCES) $(DECKS) | $(PYTHON)
	$(PYTHON) -m dartile build $$< --out build/shapes/$(1)
endef
$(foreach shape,$(SHAPES),$(eval $(call shape_rule,$(shape))))

shape-views: $(SHAPE_VIEWS)

signoff-shapes: shape-views
	@failed=""; for shape in $(CI_SHAPES); do \
	  signoff run signoff/shape.toml -D shape=$$shape || failed="$$failed $$shape"; \
	done; if [ -n "$$failed" ]; then echo "shapes not signed off:$$failed"; exit 1; fi

# the kit's antenna deck on every layout that a configuration signs off
ANTENNA_LAYOUTS := $(foreach cell,$(CELLS),build/gds/$(MACRO)_$(cell).gds) build/gds/$(MACRO).gds \
	build/gain_weight/gds/gain_weight.gds \
	$(foreach shape,$(CI_SHAPES),build/shapes/$(shape)/gds/$(shape).gds)

antenna: cells macros shape-views
	$(PYTHON) -m dartile.antenna --jobs 2 --out build/antenna $(ANTENNA_LAYOUTS)

# every accepted shape of the stated grid, not run by CI
shapes: $(PYTHON)
	$(PYTHON) -m dartile.shapes --jobs 3

# two workers: the unit tests are the longest part of their stage on the 2-core CI
test-unit: $(PYTHON)
	$(PYTHON) -m pytest -q -n 2 -m "not built and not gradient and not views and not datasheet" tests

test-built: cells macros
	$(PYTHON) -m pytest -q -m built tests

signoff: cells macros
	signoff run $(SIGNOFF_CONFIG)

# the threshold gradient study at tt and 3.3 V on the extracted macro, then
# its comparison with the analytic model for the tiler's and a row-major
# placement
gradient: cells macros
	signoff sim $(SIGNOFF_CONFIG) gradient --out build/gradient

test-gradient: gradient
	$(PYTHON) -m pytest -q -m gradient tests

# the Verilog-A model of phase-weight from the dc and step benches on the
# extracted macro at tt, 3.3 V and 27 C, and a dc run at 10.4 uA of IREF for
# the slope of the IREF pin; 11 uA would fail the full-scale row, and signoff
# sim exits 1 on a failed row
MODEL := build/veriloga
CHARACTERISE := signoff sim $(SIGNOFF_CONFIG)
TT := --corner tt --at vdd=3.3 --at temp=27

$(MODEL)/char/dc/spec/values.csv: $(MACRO_VIEWS) $(VIEWS)
	$(CHARACTERISE) dc $(TT) --out $(MODEL)/char/dc

$(MODEL)/char/step/spec/values.csv: $(MACRO_VIEWS) $(VIEWS)
	$(CHARACTERISE) step $(TT) --out $(MODEL)/char/step

$(MODEL)/char/dc_iref/spec/values.csv: $(MACRO_VIEWS) $(VIEWS)
	$(CHARACTERISE) dc $(TT) --at iref=10.4e-6 --out $(MODEL)/char/dc_iref

$(MODEL)/phase_weight.osdi: $(foreach run,dc step dc_iref,$(MODEL)/char/$(run)/spec/values.csv)
	$(PYTHON) -m dartile.views.veriloga write $(SPEC) --char $(MODEL)/char --out $(MODEL)

veriloga: $(MODEL)/phase_weight.osdi

test-views: veriloga
	$(PYTHON) -m pytest -q -m views tests

# the datasheet from the last signoff run, with the gradient study and the
# yield report where they have run; it never starts a run of its own
datasheet: $(PYTHON)
	$(PYTHON) -m dartile.views.datasheet --signoff build/signoff/phase_weight \
	  --config $(SIGNOFF_CONFIG) --spec $(SPEC) --gradient build/gradient --yield build/yield \
	  --out build/datasheet/phase_weight.html

test-datasheet: datasheet
	$(PYTHON) -m pytest -q -m datasheet tests

# 500 Monte Carlo samples at ss_wcs and 3.0 V and 2.7 V, not run by CI; it
# writes build/yield, so the sign-off report in build/signoff stays whole.
# signoff sim exits 1 when a run fails, and the report still counts and
# names that sample as failed.
YIELD_JOBS ?= 2
yield: cells macros
	signoff sim $(SIGNOFF_CONFIG) mc --samples 500 --corner ss_wcs --at vdd=3.0,2.7 \
	  --out build/yield -j $(YIELD_JOBS) || echo "make yield: signoff sim exited $$?"
	$(PYTHON) -m dartile.study.yield_report build/yield --samples 500 --vdd 3.0,2.7

check:
	$(call stage,unit tests,$(MAKE) --no-print-directory test-unit)
	$(call stage,make,$(MAKE) --no-print-directory all)
	$(call stage,view tests,$(MAKE) --no-print-directory test-built)
	$(call stage,gradient and model,$(MAKE) --no-print-directory -j2 test-gradient test-views)
	$(call stage,signoff run,$(MAKE) --no-print-directory signoff)
	$(call stage,datasheet,$(MAKE) --no-print-directory test-datasheet)
	$(call stage,shape views,$(MAKE) --no-print-directory -j2 shape-views)
	$(call stage,shapes,$(MAKE) --no-print-directory signoff-shapes)
	$(call stage,antenna,$(MAKE) --no-print-directory antenna)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
