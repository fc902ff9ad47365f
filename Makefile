PYTHON_BASE ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all cells schematic check test study signoff signoff-library signoff-bias clean

all: cells schematic

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/done
	$(PYTHON) -m levrik.library --to build

# The bias block's netlist, from the hand analysis' sizing
schematic: build/spice/levrik_bias.spice

build/spice/levrik_bias.spice: $(VENV)/done $(wildcard levrik/bias/*.py levrik/bias/*.toml)
	$(PYTHON) -m levrik.bias.schematic $@

# Placement and ring checks of every group cell that has a floorplan file, and the route check of the
# transistor groups among them
GROUPS := $(basename $(notdir $(wildcard floorplan/*.toml)))
ROUTED := $(filter nfet_% pfet_%,$(GROUPS))

check: cells
	@status=0; for cell in $(GROUPS); do \
	    $(PYTHON) -m levrik.check.placement build/gds/$$cell.gds $$cell floorplan/$$cell.toml || status=1; \
	    $(PYTHON) -m levrik.check.rings build/gds/$$cell.gds $$cell floorplan/$$cell.toml || status=1; \
	done; \
	for cell in $(ROUTED); do \
	    $(PYTHON) -m levrik.check.routes build/gds/$$cell.gds $$cell floorplan/$$cell.toml || status=1; \
	done; exit $$status

# The route report's tests read Magic's resistance extraction of the routed groups, which signoff's pex check leaves
test: cells
	signoff run signoff/library.toml --only pex
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

# The core study runs outside CI: about 60 ngspice runs on two workers
study: $(VENV)/done
	OMP_NUM_THREADS=1 $(PYTHON) -m levrik.bias.study --feed

signoff: signoff-library signoff-bias

signoff-library: cells
	signoff run signoff/library.toml

signoff-bias: schematic
	signoff run signoff/bias.toml

clean:
	rm -rf build spec
