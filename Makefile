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

LOGIC := tehvrow_inv_x1 tehvrow_inv_x2 tehvrow_inv_x4 tehvrow_inv_x8 tehvrow_buf_tp tehvrow_buf_dp tehvrow_buf_fb \
	tehvrow_tiehi tehvrow_tielo
DRAWN := $(LOGIC) tehvrow_tap tehvrow_fill_x1 tehvrow_fill_x2 tehvrow_fill_x4
GDS := $(DRAWN:%=build/gds/%.gds)
NETLISTS := $(DRAWN:%=build/netlist/%.spice)
LEFS := $(DRAWN:%=build/views/lef/%.lef) build/views/lef/tehvrow_site.lef
EXTRACTED := $(LOGIC:%=build/extracted/%.spice)
# cells with straps sized from the drive bench
DRIVEN := $(patsubst cells/%/straps.toml,%,$(wildcard cells/*/straps.toml))
TEMPLATE := tech/template.toml tehvrow/template.py
SOURCES := $(foreach cell,$(DRAWN),cells/$(cell)/cell.toml cells/$(cell)/$(cell).sym) tehvrow/cells.py tehvrow/function.py \
	tehvrow/xschem.py tehvrow/lef_reader.py
CORNERS := signoff/tehvrow.toml signoff/tehvrow.limits.toml tehvrow/corners.py
PLATFORM := tracks.tcl taps.tcl pdn.tcl
KIT_FLOW := $(FLOW_HOME)/platforms/ihp-sg13g2
TECH_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# parallel ngspice runs of the characterisation; empty takes the CPUs this process may use
WORKERS ?=

.PHONY: all views venv layout netlist lef extract characterise liberty verilog datasheets layout-files netlist-files \
	lef-files extract-files characterise-files liberty-files verilog-files datasheet-files signoff signoff-run \
	pending check pytest commit-views env-check clean unit-ratio platform platform-files row-block row-block-files \
	first-block first-block-files first-release pin-access drive drive-files dual-path-study dual-path-files dp-search \
	dp-search-files fb-search fb-search-files row-block-netlist buffer-sweep buffer-sweep-files

all: views

views: layout netlist lef extract characterise drive liberty verilog datasheets platform

env-check:
	@test -n "$${PDK_ROOT:-}" || { echo "PDK_ROOT is not set (the folder that holds ihp-sg13g2)"; exit 1; }
	@test -n "$${PYTHON_EXE:-}" || { echo "PYTHON_EXE is not set (a Python with the klayout module)"; exit 1; }
	@test -d "$$PDK_ROOT/$(PDK)" || { echo "no $(PDK) under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@test -d "$(KIT_FLOW)" || { echo "no ihp-sg13g2 platform under FLOW_HOME=$(FLOW_HOME)"; exit 1; }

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

extract: layout netlist
	$(STAGE) extract $(MAKE) --no-print-directory extract-files

characterise: extract
	$(STAGE) characterise $(MAKE) --no-print-directory characterise-files

drive: extract
	$(STAGE) drive $(MAKE) --no-print-directory drive-files

dual-path-study: venv
	$(STAGE) dual_path $(MAKE) --no-print-directory dual-path-files

# the search of the dual-path buffer's sizes, outside check
dp-search: venv
	$(STAGE) dp_search $(MAKE) --no-print-directory dp-search-files

# the search of the feedback buffer's sizes, outside check
fb-search: venv
	$(STAGE) fb_search $(MAKE) --no-print-directory fb-search-files
# the paper bench over load and input edge, outside check
buffer-sweep: venv
	$(STAGE) buffer_sweep $(MAKE) --no-print-directory buffer-sweep-files

liberty: characterise lef
	$(STAGE) liberty $(MAKE) --no-print-directory liberty-files

verilog: liberty
	$(STAGE) verilog $(MAKE) --no-print-directory verilog-files

datasheets: liberty drive
	$(STAGE) datasheets $(MAKE) --no-print-directory datasheet-files

platform: venv
	$(STAGE) platform $(MAKE) --no-print-directory platform-files

row-block: venv
	$(STAGE) row_block $(MAKE) --no-print-directory row-block-files

first-block: venv
	$(STAGE) first_block $(MAKE) --no-print-directory first-block-files

layout-files: $(GDS)
netlist-files: $(NETLISTS)
lef-files: $(LEFS)
extract-files: $(EXTRACTED)
characterise-files: build/characterise/done
drive-files: build/studies/drive/done
dual-path-files: build/studies/dual_path/done
dp-search-files: build/studies/dp_search/done
fb-search-files: build/studies/fb_search/done
buffer-sweep-files: build/studies/buffer_sweep/done
liberty-files: build/views/lib/done
verilog-files: build/views/verilog/tehvrow.v
datasheet-files: build/views/datasheets/done
platform-files: $(PLATFORM:%=build/views/platform/%)
row-block-files: build/row_block/6_final.odb build/row_block/6_final.gds build/row_block/cells.txt
first-block-files: build/first_block/6_final.odb build/first_block/6_final.gds build/first_block/cells.txt

build/gds/%.gds: cells/%/layout.py tehvrow/layout/__init__.py $(TEMPLATE) | env-check
	$(PYTHON_EXE) $< $@

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym tehvrow/netlist.py tehvrow/xschem.py | env-check
	$(PY) -m tehvrow.netlist --out build/netlist $*

build/views/lef/%.lef: build/gds/%.gds cells/$$*/$$*.sym tehvrow/lef.py tehvrow/xschem.py $(TEMPLATE)
	$(PY) -m tehvrow.lef --gds build/gds --out build/views/lef $*

build/views/lef/tehvrow_site.lef: tehvrow/lef.py $(TEMPLATE)
	$(PY) -m tehvrow.lef --out build/views/lef

# signoff keeps an unchanged netlist's time, so the target is touched
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/tehvrow.toml
	signoff extract signoff/tehvrow.toml $*
	touch $@

build/characterise/done: $(EXTRACTED) $(SOURCES) $(CORNERS) tech/characterise.toml tehvrow/spice.py \
		tehvrow/characterise/__init__.py tehvrow/characterise/__main__.py
	rm -rf build/characterise
	$(PY) -m tehvrow.characterise $(if $(WORKERS),--workers $(WORKERS)) $(LOGIC)
	touch $@

build/studies/drive/done: $(EXTRACTED) $(DRIVEN:%=cells/%/straps.toml) $(SOURCES) $(CORNERS) tech/current_density.toml \
		tehvrow/spice.py tehvrow/studies/drive.py $(DRIVEN:%=build/gds/%.gds) tehvrow/studies/rails.py \
		tehvrow/platform.py tehvrow/layout/__init__.py $(TEMPLATE)
	rm -rf build/studies/drive
	$(PY) -m tehvrow.studies.drive $(DRIVEN)
	touch $@

build/studies/dual_path/done: build/extracted/tehvrow_buf_dp.spice $(SOURCES) $(CORNERS) tehvrow/spice.py \
		tehvrow/netlist.py tehvrow/dead_time.py tehvrow/characterise/__init__.py tehvrow/studies/dual_path.py \
		benches/dead_time.sp
	rm -rf build/studies/dual_path
	$(PY) -m tehvrow.studies.dual_path $(if $(WORKERS),--workers $(WORKERS))
	touch $@

build/studies/dp_search/done: build/extracted/tehvrow_buf_dp.spice build/gds/tehvrow_buf_dp.gds $(SOURCES) $(CORNERS) \
		$(TEMPLATE) tehvrow/layout/__init__.py tehvrow/spice.py tehvrow/netlist.py tehvrow/dead_time.py \
		tehvrow/gate_poly.py tehvrow/studies/dual_path.py tehvrow/studies/dp_search.py
	rm -rf build/studies/dp_search
	$(PY) -m tehvrow.studies.dp_search $(if $(WORKERS),--workers $(WORKERS))
	touch $@

build/studies/fb_search/done: build/extracted/tehvrow_buf_dp.spice build/extracted/tehvrow_buf_tp.spice \
		build/netlist/tehvrow_buf_dp.spice $(SOURCES) $(CORNERS) tehvrow/spice.py tehvrow/netlist.py tehvrow/dead_time.py \
		tehvrow/command_bench.py tehvrow/paper_bench.py tehvrow/studies/dual_path.py tehvrow/studies/dp_search.py \
		tehvrow/studies/fb_search.py
	rm -rf build/studies/fb_search
	$(PY) -m tehvrow.studies.fb_search $(if $(WORKERS),--workers $(WORKERS))
# three ngspice runs at a time unless WORKERS says otherwise
build/studies/buffer_sweep/done: $(EXTRACTED) $(CORNERS) tehvrow/spice.py tehvrow/netlist.py tehvrow/dead_time.py \
		tehvrow/command_bench.py tehvrow/paper_bench.py tehvrow/studies/buffer_sweep.py
	rm -rf build/studies/buffer_sweep
	$(PY) -m tehvrow.studies.buffer_sweep $(if $(WORKERS),--workers $(WORKERS))
	touch $@

build/views/lib/done: build/characterise/done $(LEFS) $(SOURCES) $(CORNERS) tehvrow/liberty.py signoff/tehvrow_first.toml
	rm -rf build/views/lib
	$(PY) -m tehvrow.liberty $(DRAWN)
	$(PY) -m tehvrow.liberty --release signoff/tehvrow_first.toml --name tehvrow_first --out build/views/lib/first
	touch $@

build/views/verilog/tehvrow.v: build/views/lib/done tehvrow/verilog.py
	$(PY) -m tehvrow.verilog

build/views/datasheets/done: build/views/lib/done build/studies/drive/done $(SOURCES) $(foreach cell,$(DRAWN),cells/$(cell)/$(cell).sch) tehvrow/datasheet.py \
		$(DRIVEN:%=cells/%/straps.toml) tech/current_density.toml tehvrow/studies/drive.py
	rm -rf build/views/datasheets
	$(PY) -m tehvrow.datasheet $(DRAWN)
	touch $@

$(PLATFORM:%=build/views/platform/%) &: tehvrow/platform.py $(TEMPLATE)
	$(PY) -m tehvrow.platform --out build/views/platform

# the blocks, each with its script, netlist and constraints in flow/BLOCK/; they read the committed
# platform, LEF and Liberty, as a user of the library has them
BLOCK_INPUTS = flow/$*/$*.tcl flow/row_block/row_block.tcl flow/$*/$*.v flow/$*/$*.sdc flow/platform/platform.tcl $(PLATFORM:%=flow/platform/%) \
	$(wildcard views/lef/*.lef) views/lib/tehvrow_typ_3p30V_25C.lib

build/%/6_final.odb: $$(BLOCK_INPUTS) | env-check
	rm -rf build/$* && mkdir -p build/$*
	openroad -exit -no_init -threads 2 flow/$*/$*.tcl > build/$*/openroad.log 2>&1 \
		|| { tail -20 build/$*/openroad.log; exit 1; }
	grep -E "^Total (wire length|number of vias) =" build/$*/openroad.log | tail -2

build/%/6_final.gds: build/%/6_final.odb $(GDS)
	python3 $(FLOW_HOME)/util/generate_klayout_tech.py --template $(KIT_FLOW)/sg13g2.lyt \
		--output build/$*/klayout.lyt --reference-dir build/$* --map-files $(KIT_FLOW)/sg13g2.map \
		--lef-files $(TECH_LEF) views/lef/tehvrow_site.lef $(DRAWN:%=views/lef/%.lef) > /dev/null
	klayout -zz -rd design_name=$* -rd in_def=build/$*/6_final.def -rd in_files="$(GDS)" \
		-rd seal_file= -rd out_file=$@ -rd tech_file=build/$*/klayout.lyt \
		-rd layer_map=$(KIT_FLOW)/sg13g2.map -r $(FLOW_HOME)/util/def2stream.py > build/$*/merge.log 2>&1 \
		|| { cat build/$*/merge.log; exit 1; }

build/%/cells.txt: build/%/6_final.odb flow/$$*/$$*.v tehvrow/block.py tehvrow/lef_reader.py tehvrow/cells.py
	$(PY) -m tehvrow.block flow/$*/$*.v build/$*/6_final.def | tee $@.new
	mv $@.new $@

# the row block's netlist from the committed LEF, with its showcase of every pair of narrow cells; the
# result is committed, and a test holds it to the generator
row-block-netlist: venv
	$(PY) -m tehvrow.showcase

pin-access: venv
	$(STAGE) pin_access $(PY) -m tehvrow.pin_access --out build/pin_access/pin_access.tsv views/lef/*.lef

# copy the built views over the committed ones, for a commit
commit-views: views
	cp build/views/lef/*.lef views/lef/
	cp build/views/lib/*.lib views/lib/
	mkdir -p views/lib/first
	cp build/views/lib/first/*.lib views/lib/first/
	cp build/views/verilog/tehvrow.v views/verilog/
	cp build/views/datasheets/*.rst doc/datasheets/
	cp $(PLATFORM:%=build/views/platform/%) flow/platform/

signoff: views
	$(MAKE) --no-print-directory signoff-run

signoff-run: venv
	$(STAGE) signoff signoff run -v signoff/tehvrow.toml

# the first release's own configuration, with its own block; --release leaves nothing open
first-release: venv
	$(STAGE) first_release signoff run -v signoff/tehvrow_first.toml --release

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
	$(MAKE) --no-print-directory row-block
	$(MAKE) --no-print-directory first-block
	$(MAKE) --no-print-directory pin-access
	$(MAKE) --no-print-directory dual-path-study
	$(MAKE) --no-print-directory signoff-run
	$(MAKE) --no-print-directory first-release
	$(MAKE) --no-print-directory pending
	$(STAGE) --table
	$(MAKE) --no-print-directory pytest

clean:
	rm -rf build
