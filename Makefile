# Batlad: make builds every view of the design into build/; make check tests
# and signs off. Sizes come from design/lpf3.json.
PYTHON ?= python3
CELLS  := integ

.PHONY: all deps netlists views gds check test signoff clean

all: deps netlists gds

# Installs the Python packages the project imports, where they are missing.
deps:
	@$(PYTHON) -c "import numpy, scipy, klayout.db, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy scipy klayout pytest

# Schematic netlists, written to build/cells/. The committed copies in
# cells/ are what signoff's LVS and benches read; its rebuilt check fails
# when they differ from these. After a change of sizes: make views.
netlists:
	$(PYTHON) -m batlad.netlist build/cells

views: netlists
	cp build/cells/*.spice cells/

gds:
	$(PYTHON) -m batlad.layout.cells build/gds $(CELLS)

test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/lpf3.toml

check: test signoff

clean:
	rm -rf build
