# SALVE build

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF ?= signoff
CONFIG := signoff/salve.toml

include xschem/views.mk

GDS_CELLS = $(SPICE_CELLS)
GDS_FILES = $(GDS_CELLS:%=build/gds/%.gds)

.DEFAULT_GOAL := signoff
.PHONY: signoff views gds test clean

signoff: views
	$(SIGNOFF) run $(CONFIG)

views: gds spice

gds: $(GDS_FILES)

build/gds/%.gds: $(wildcard salve/*.py)
	@$(PYTHON) -m salve.build build/gds $*

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
