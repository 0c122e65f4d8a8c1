# aster-tiles build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CELL_FILES := tests/cases/grid.toml cells.toml
CONFIGS := signoff/primitives.toml signoff/slice.toml
STAGE := scripts/stage
DATASHEET_ARGS := --config signoff/primitives.toml --values build/signoff/primitives/spec/values.csv \
	--report build/signoff/primitives/report.json --cells cells.toml --gds build/gds --out doc/datasheets

VA_SOURCES := $(wildcard va/*.va)
OSDI := $(patsubst va/%.va,build/osdi/%.osdi,$(VA_SOURCES))

.PHONY: all setup gds slice netlist views lef symbols osdi refresh check lock signoff datasheets size size-smoke mc test clean

all: gds views signoff

# Create the virtual environment once
setup: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Build every cell's GDS and netlist under build/, then assemble the slice from its cells
gds: setup
	$(STAGE) gds $(PY) -m aster_tiles.builder gds $(CELL_FILES) --out build --jobs $(JOBS)
	$(STAGE) slice-gds $(PY) -m aster_tiles.cells.slice_layout --build build --jobs $(JOBS) --picture build/slice.png

# Write the amplifier slice's netlist under build/
slice: setup
	$(PY) -m aster_tiles.cells.slice --out build/netlist

# Refresh the committed netlists from the generator
netlist: setup
	$(PY) -m aster_tiles.builder netlist $(CELL_FILES) --out netlist
	$(PY) -m aster_tiles.cells.slice --out netlist

# Build the LEF, symbol and Verilog-A views under build/
views: lef symbols osdi

lef: gds
	$(STAGE) lef $(PY) -m aster_tiles.views.lef $(CELL_FILES) --build build --out build/lef --jobs $(JOBS)

symbols: setup
	rm -rf build/sym
	$(PY) -m aster_tiles.views.symbol $(CELL_FILES) --out build/sym --check

osdi: $(OSDI)

build/osdi/%.osdi: va/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# Refresh the committed netlists, LEF and symbols from the generator
refresh: netlist lef symbols
	rm -f lef/*.lef sym/*.sym
	mkdir -p lef sym
	cp build/lef/*.lef lef/
	cp build/sym/*.sym sym/

# Write the datasheet pages and pictures from the last signoff run
datasheets: setup
	$(PY) -m aster_tiles.views.datasheet $(DATASHEET_ARGS) --pictures

# Prove guard rings and common-centroid order on every built cell
check: gds
	$(STAGE) rings $(PY) -m aster_tiles.checks.rings --gds build/gds $(CELL_FILES)
	$(STAGE) centroid $(PY) -m aster_tiles.checks.centroid --gds build/gds $(CELL_FILES)
	$(STAGE) slice-rings $(PY) -m aster_tiles.checks.block_rings --gds build/gds/slice.gds --block slice
	$(STAGE) slice-centroid $(PY) -m aster_tiles.checks.centroid --block build/gds/slice.gds slice

# Size the slice with Optuna over the 13 corners; resumes from build/size/journal
TRIALS ?= 200
size: setup
	$(STAGE) size $(PY) -m aster_tiles.sizing.study --trials $(TRIALS) --jobs $(JOBS) --out build/size --plot \
		--confirm --doc doc/sizing_results.rst

# Run two trials of the same study on two corners, which must both complete
size-smoke: setup
	rm -rf build/size_smoke
	$(STAGE) size-smoke $(PY) -m aster_tiles.sizing.study --trials 2 --corners tt_1v80_27c,ss_1v62_m40c \
		--jobs $(JOBS) --out build/size_smoke --smoke

# Write the slice's Monte Carlo spread at tt to doc/slice_mc.md; not a sign-off
N ?= 300
mc: setup
	$(STAGE) mc $(PY) scripts/slice_mc.py --samples $(N) --jobs $(JOBS)

# Copy the locked specification; CI never calls this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: gds views slice
	@for config in $(CONFIGS); do $(STAGE) signoff-$$(basename $$config .toml) signoff run $$config || exit 1; done

test: check views slice size-smoke
	$(STAGE) pytest $(PY) -m pytest -q
	@for config in $(CONFIGS); do $(STAGE) signoff-$$(basename $$config .toml) signoff run $$config || exit 1; done
	$(STAGE) datasheets $(PY) -m aster_tiles.views.datasheet $(DATASHEET_ARGS) --check

clean:
	rm -rf build
