PYTHON ?= python3
# two workers: CI's two cores
TEST_WORKERS ?= 2
CELLS := hbt_array res_array quad_mirror quad_pair quad_load quad_tail second_stage bias_string startup filter miller
# no matched devices: rings, LU.b and wide-metal space only
UNMATCHED := startup filter
# metal and MIM alone: wide-metal space only
PASSIVE := miller
TOP := bandgap
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup layout schematic netlist klvs rules characterise characterise-short size signoff crossings study test clean

all: setup layout schematic rules

# pip packages from pyproject.toml
setup: build/.setup
build/.setup: pyproject.toml
	@mkdir -p build
	$(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > build/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r build/requirements.txt
	@touch $@

# spice, klayout cdl and gds from one placement; the top cell places and wires the others
layout: setup
	@for cell in $(CELLS); do \
	  $(PYTHON) -m aubry cell $$cell --spice build/cells/$$cell.spice --cdl build/klvs/$$cell.cdl --gds build/gds/$$cell.gds || exit 1; \
	done
	$(PYTHON) -m aubry cell $(TOP) --spice build/cells/$(TOP).spice --cdl build/klvs/$(TOP).cdl --gds build/gds/$(TOP).gds

# the top cell's netlist alone, for the benches on the schematic
schematic: setup
	$(PYTHON) -m aubry cell $(TOP) --spice build/cells/$(TOP).spice

# The committed cells/*.spice change only here. CI never runs this target, so that signoff's [[rebuilt]]
# compares the committed netlists with the ones just built.
netlist: layout schematic
	@for cell in $(CELLS) $(TOP); do cp build/cells/$$cell.spice cells/$$cell.spice; done

# kit's run_lvs.py, deep mode
klvs: layout
	@for cell in $(CELLS) $(TOP); do $(PYTHON) -m aubry klvs $$cell || exit 1; done

# rings, dummies, LU.b and wide-metal space, read from the built GDS; no rebuild, so that a damaged copy stays damaged
rules:
	$(PYTHON) -m aubry rules $(foreach cell,$(filter-out $(UNMATCHED) $(PASSIVE),$(CELLS)),build/gds/$(cell).gds) \
	  --unmatched $(foreach cell,$(UNMATCHED),build/gds/$(cell).gds) --passive $(foreach cell,$(PASSIVE),build/gds/$(cell).gds) \
	  --top build/gds/$(TOP).gds

# full run: every corner and temperature, cached in build/devices, summary in designs/kit_facts.toml
characterise: setup
	$(PYTHON) -m aubry characterise

characterise-short: setup
	$(PYTHON) -m aubry characterise --short

# runs the device decks first where build/devices lacks them
size: setup
	$(PYTHON) -m aubry size

signoff: layout schematic
	signoff run signoff/bandgap.toml

# every bench at the crossed corners, on the schematic; outside CI, about 20 minutes on 7 cores. A crossing
# that misses a row is a finding of doc/crossings.md, so signoff's verdict does not stop the table.
JOBS ?= 7
crossings: layout
	-signoff run signoff/crossings.toml --only spec -j $(JOBS)
	$(PYTHON) -m aubry crossings build/signoff/crossings/spec/values.csv --out doc/crossings.md

# the area sweep on the schematic, outside CI: sizing, netlists and signoff sim at every point, then 200
# samples for the best point of the two best k; about 45 minutes on 6 cores
STUDY_JOBS ?= 6
study: setup
	$(PYTHON) -m aubry study --samples 40 --confirm 200 --jobs $(STUDY_JOBS) --plot doc/area_sweep.png

test: setup
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadgroup tests

clean:
	rm -rf build
