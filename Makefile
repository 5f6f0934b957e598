# Aubry: the flow. `make` places, netlists and tiles every cell into build/; `make test` runs the tests.
# Committed views (cells/*.spice) are refreshed by `make netlist`; CI never writes them, so that
# signoff's [[rebuilt]] compares the committed copy with the one just built in build/cells/.

PYTHON ?= python3
CELLS := hbt_array
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup layout netlist klvs signoff test clean

all: setup layout

# The packages that the project imports, from pyproject.toml, by pip.
setup: build/.setup
build/.setup: pyproject.toml
	@mkdir -p build
	$(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > build/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r build/requirements.txt
	@touch $@

# One placement a cell gives its signoff netlist, its KLayout LVS netlist and its GDS.
layout: setup
	@for cell in $(CELLS); do \
	  $(PYTHON) -m aubry cell $$cell --spice build/cells/$$cell.spice --cdl build/klvs/$$cell.cdl --gds build/gds/$$cell.gds || exit 1; \
	done

netlist: layout
	@for cell in $(CELLS); do cp build/cells/$$cell.spice cells/$$cell.spice; done

# The kit's KLayout LVS (run_lvs.py, deep mode) of every array, in the kit's dialect.
klvs: layout
	@for cell in $(CELLS); do $(PYTHON) -m aubry klvs $$cell || exit 1; done

signoff: layout
	signoff run signoff/bandgap.toml

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
