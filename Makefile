# SALVE build

VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed
SIGNOFF ?= signoff
CONFIG := signoff/salve.toml

include xschem/views.mk

GDS_CELLS = $(SPICE_CELLS)
GDS_FILES = $(GDS_CELLS:%=build/gds/%.gds)

.DEFAULT_GOAL := signoff
.PHONY: signoff views gds test characterize figures clean

signoff: views
	$(SIGNOFF) run $(CONFIG)

views: gds spice

gds: $(GDS_FILES)

# Set up the Python environment once, again when pyproject.toml changes
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

build/gds/%.gds: $(wildcard salve/*.py) | $(STAMP)
	@$(PYTHON) -m salve.build build/gds $*

test: views | $(STAMP)
	$(PYTHON) -m pytest -q tests

characterize: views | $(STAMP)
	$(SIGNOFF) extract $(CONFIG) $(filter tgate_% mimarray_% res_% mirror_% ccpair_%,$(GDS_CELLS)) --out build/characterize/extract
	$(PYTHON) -m salve.characterize.switch --out build/characterize/switch
	$(PYTHON) -m salve.characterize.resistor --out build/characterize/resistor
	$(PYTHON) -m salve.characterize.mimarray --out build/characterize/mimarray \
		--commit "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"
	$(PYTHON) -m salve.characterize.matched --out build/characterize/matched --commit "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"
	$(PYTHON) -m salve.characterize.lnta --out build/characterize/lnta --commit "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"
	$(PYTHON) -m salve.characterize.cs_filter --out build/characterize/cs_filter --commit "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"
	$(PYTHON) -m salve.characterize.sampled --out build/characterize/sampled --commit "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"

# Plot the H(f) model against the ideal netlist in ngspice
figures: | $(STAMP)
	$(PYTHON) -m salve.characterize.response --netlist tests/cases/ideal_cs_filter.spice --ideal --load 0 \
		--out build/characterize/response_ideal --figure doc/figures/hf_ideal.png

clean:
	rm -rf build
