PYTHON_BASE ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all cells schematic layout check test study loop signoff signoff-library signoff-bias crossings clean

all: cells schematic layout

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Every library cell, the bias block's groups among them. The stamp keeps the 40 s of the block's sizing to
# one build while no source changes.
cells: build/gds/.cells

BLOCK_CODE := levrik/bias/layout.py levrik/bias/picture.py
build/gds/.cells: $(VENV)/done $(filter-out $(BLOCK_CODE),$(shell find levrik -name '*.py' -o -name '*.toml'))
	$(PYTHON) -m levrik.library --to build
	touch $@

# The bias block's netlist, from the hand analysis' sizing
schematic: build/spice/levrik_bias.spice

build/spice/levrik_bias.spice: $(VENV)/done $(wildcard levrik/bias/*.py levrik/bias/*.toml)
	$(PYTHON) -m levrik.bias.schematic $@

# The bias block's layout: its groups placed by its floorplan and joined by block routes
layout: build/gds/levrik_bias.gds

build/gds/levrik_bias.gds: build/gds/.cells floorplan/levrik_bias.toml levrik/bias/layout.py
	$(PYTHON) -m levrik.bias.layout

# Placement and ring checks of every group cell and block that has a floorplan file, and the route check of the
# matched transistor groups among them, whose floorplans name their source nets
GROUPS := $(basename $(notdir $(wildcard floorplan/*.toml)))
ROUTED := $(filter-out levrik_bias,$(basename $(notdir $(shell grep -l '^sources' $$(grep -l '^\[\[matched\]\]' floorplan/*.toml)))))

check: cells layout
	@status=0; for cell in $(GROUPS); do \
	    $(PYTHON) -m levrik.check.placement build/gds/$$cell.gds $$cell floorplan/$$cell.toml || status=1; \
	    $(PYTHON) -m levrik.check.rings build/gds/$$cell.gds $$cell floorplan/$$cell.toml || status=1; \
	done; \
	for cell in $(ROUTED); do \
	    $(PYTHON) -m levrik.check.routes build/gds/$$cell.gds $$cell floorplan/$$cell.toml || status=1; \
	done; exit $$status

# The route report's tests read Magic's resistance extraction of the routed groups, which signoff's pex check leaves,
# and the sizing's tests compare each group's area with the one that signoff's lvs check reports
test: cells
	signoff run signoff/library.toml --only pex,lvs
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

# The core study runs outside CI: about 60 ngspice runs on two workers
study: $(VENV)/done
	OMP_NUM_THREADS=1 $(PYTHON) -m levrik.bias.study --feed

# The core loop's margins on the schematic, outside CI: 99 short ngspice runs on two workers
LOOP_ADDED := --core-y 0 50 100 --core-r2 0 50 100

loop: schematic
	@echo "loop run on commit $$(git rev-parse --short HEAD), $$(date)"
	@status=0; \
	OMP_NUM_THREADS=1 $(PYTHON) -m levrik.bias.loop --corner tt ss ff --temp -40 27 125 $(LOOP_ADDED) || status=1; \
	OMP_NUM_THREADS=1 $(PYTHON) -m levrik.bias.loop --vdd 3.0 5.5 $(LOOP_ADDED) || status=1; \
	exit $$status

signoff: signoff-library signoff-bias

signoff-library: cells
	signoff run signoff/library.toml

signoff-bias: schematic layout
	signoff run signoff/bias.toml

# The crossings run, outside CI: the steady-state benches of the bias block on its schematic, at the corners
# of signoff/crossings.toml, two ngspice runs at a time
CROSSINGS := ss_cold ff_hot sf_cold sf_hot fs_cold fs_hot \
	ss_res_high ss_res_low ff_res_high ff_res_low sf_res_high sf_res_low fs_res_high fs_res_low
# signoff refuses the tempco deck under a corner that is not at 27 C, since the deck takes its 27 C reference
# itself. Its sweep spans -40 to 125 C at any corner, so the cold and hot crossings take it at ss, ff, sf and fs.
TEMPCO_CROSSINGS := ss ff sf fs $(filter %_res_high %_res_low,$(CROSSINGS))
# The start-up and zero-current rows take their temperatures and supplies from the rows, so at a crossing of the
# transistors alone they would run the points of the five corners again. They run at the resistor crossings.
START_CROSSINGS := $(filter %_res_high %_res_low,$(CROSSINGS))
comma := ,
empty :=
space := $(empty) $(empty)
listed = $(subst $(space),$(comma),$(strip $(1)))
CROSSING_SIM := OMP_NUM_THREADS=1 signoff sim signoff/crossings.toml --schematic -j 2

# Every bench runs even when one misses a row. The sink bench's only row, sink_nominal, binds at tt alone, and
# --corner moves it to the crossings, where the sink current is a figure and not a bar. So its verdict does not
# fail the target, but a missing value does, since the row then reads "not measured".
crossings: schematic
	@mkdir -p build/crossings
	@echo "crossings run on commit $$(git rev-parse --short HEAD), $$(date)"
	@status=0; \
	$(CROSSING_SIM) replica supply --out build/crossings/rows --corner $(call listed,$(CROSSINGS)) || status=1; \
	$(CROSSING_SIM) tempco --out build/crossings/tempco --corner $(call listed,$(TEMPCO_CROSSINGS)) || status=1; \
	$(CROSSING_SIM) startup startup_stuck dcsweep --out build/crossings/start \
	    --corner $(call listed,$(START_CROSSINGS)) || status=1; \
	$(CROSSING_SIM) sink --out build/crossings/sink --corner $(call listed,$(CROSSINGS)) > build/crossings/sink.log; \
	[ $$? -le 1 ] || status=1; \
	cat build/crossings/sink.log; \
	grep -Eq '^row sink_nominal, (met|missed) ' build/crossings/sink.log || status=1; \
	exit $$status

clean:
	rm -rf build spec
