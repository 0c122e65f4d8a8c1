# aster-tiles build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CELL_FILES := tests/cases/grid.toml cells.toml
CONFIGS := signoff/primitives.toml
STAGE := scripts/stage

.PHONY: all setup gds netlist check lock signoff test clean

all: gds signoff

# Create the virtual environment once
setup: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Build every cell's GDS and netlist under build/
gds: setup
	$(STAGE) gds $(PY) -m aster_tiles.build gds $(CELL_FILES) --out build --jobs $(JOBS)

# Refresh the committed netlists from the generator
netlist: setup
	$(PY) -m aster_tiles.build netlist $(CELL_FILES) --out netlist

# Prove guard rings and common-centroid order on every built cell
check: gds
	$(STAGE) rings $(PY) -m aster_tiles.checks.rings --gds build/gds $(CELL_FILES)
	$(STAGE) centroid $(PY) -m aster_tiles.checks.centroid --gds build/gds $(CELL_FILES)

# Copy the locked specification; CI never calls this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: gds
	@for config in $(CONFIGS); do $(STAGE) signoff signoff run $$config || exit 1; done

test: check
	$(STAGE) pytest $(PY) -m pytest -q
	@for config in $(CONFIGS); do $(STAGE) signoff signoff run $$config || exit 1; done

clean:
	rm -rf build
