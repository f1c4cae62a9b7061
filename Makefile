SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
MAKEFLAGS += --no-builtin-rules

# ngspice's .spiceinit and xschemrc of the kit read $PDK
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

VENV := build/venv
PY := $(VENV)/bin/python
STAGE := $(PY) -m tehvrow.stage

DRAWN := tehvrow_inv_x1 tehvrow_tap tehvrow_fill_x1 tehvrow_fill_x2 tehvrow_fill_x4
GDS := $(DRAWN:%=build/gds/%.gds)
NETLISTS := $(DRAWN:%=build/netlist/%.spice)
LEFS := $(DRAWN:%=build/views/lef/%.lef) build/views/lef/tehvrow_site.lef
TEMPLATE := tech/template.toml tehvrow/template.py

.PHONY: all views venv layout netlist lef layout-files netlist-files lef-files signoff signoff-run pending check pytest \
	commit-views env-check clean unit-ratio

all: views

views: layout netlist lef

env-check:
	@test -n "$${PDK_ROOT:-}" || { echo "PDK_ROOT is not set (the folder that holds ihp-sg13g2)"; exit 1; }
	@test -n "$${PYTHON_EXE:-}" || { echo "PYTHON_EXE is not set (a Python with the klayout module)"; exit 1; }
	@test -d "$$PDK_ROOT/$(PDK)" || { echo "no $(PDK) under PDK_ROOT=$$PDK_ROOT"; exit 1; }

venv: $(VENV)/done

$(VENV)/done: pyproject.toml | env-check
	$(PYTHON_EXE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check klayout==0.30.12 pytest==9.2.0
	touch $@

layout: venv
	$(STAGE) layouts $(MAKE) --no-print-directory layout-files

netlist: venv
	$(STAGE) netlists $(MAKE) --no-print-directory netlist-files

lef: layout
	$(STAGE) lef $(MAKE) --no-print-directory lef-files

layout-files: $(GDS)
netlist-files: $(NETLISTS)
lef-files: $(LEFS)

build/gds/%.gds: cells/%/layout.py tehvrow/layout/__init__.py $(TEMPLATE) | env-check
	$(PYTHON_EXE) $< $@

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym tehvrow/netlist.py | env-check
	$(PY) -m tehvrow.netlist --out build/netlist $*

build/views/lef/%.lef: build/gds/%.gds cells/$$*/$$*.sym tehvrow/lef.py $(TEMPLATE)
	$(PY) -m tehvrow.lef --gds build/gds --out build/views/lef $*

build/views/lef/tehvrow_site.lef: tehvrow/lef.py $(TEMPLATE)
	$(PY) -m tehvrow.lef --out build/views/lef

# copy the built views over the committed ones, for a commit
commit-views: views
	cp build/views/lef/*.lef views/lef/

signoff: views
	$(MAKE) --no-print-directory signoff-run

signoff-run: venv
	$(STAGE) signoff signoff run -v signoff/tehvrow.toml

# schematic study of the unit's PMOS share, one ngspice process in its own folder
unit-ratio: | env-check
	mkdir -p build/benches/unit_ratio
	cp $$PDK_ROOT/$(PDK)/libs.tech/ngspice/.spiceinit build/benches/unit_ratio/
	cd build/benches/unit_ratio && ngspice -b $(CURDIR)/benches/unit_ratio.sp | grep '^share'

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

pytest: venv
	$(STAGE) pytest $(PY) -m pytest -q tests

check: venv
	$(if $(KEEP_STAGES),,$(STAGE) --reset)
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory signoff-run
	$(MAKE) --no-print-directory pending
	$(STAGE) --table
	$(MAKE) --no-print-directory pytest

clean:
	rm -rf build
