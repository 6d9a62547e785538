PYTHON ?= python3
SPEC   := specs/lpf3.toml
CELLS  := integ
TABLES := build/tables/mismatch.json

.PHONY: all deps tables netlists views gds check test check-tables check-predictions signoff crossings integ-study clean

all: deps tables netlists gds

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c "import numpy, scipy, klayout.db, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy scipy klayout pytest matplotlib

# DEVICE TABLES
# One ngspice run per corner of the spec file and one mismatch run per
# device, side by side on every core (BATLAD_JOBS=N to choose).
tables: $(TABLES)

$(TABLES): $(SPEC) signoff/lpf3.limits.toml batlad/spec.py batlad/tables.py batlad/mismatch.py
	$(PYTHON) -m batlad tables build $(SPEC)

check-tables: tables
	$(PYTHON) -m batlad tables check $(SPEC)

# VIEWS
# Schematic netlists go to build/cells/; the committed copies in cells/
# are what signoff's LVS and benches read, and its rebuilt check fails
# when they differ. After a change of sizes: make views.
netlists:
	$(PYTHON) -m batlad.netlist build/cells

views: netlists
	cp build/cells/*.spice cells/

gds:
	$(PYTHON) -m batlad.layout.cells build/gds $(CELLS)

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/lpf3.toml

# The integrator model against signoff sim runs of integ: int_ac, int_cm
# (extracted) and int_op (schematic) at three biases a sign-off corner,
# int_thd at typical.
check-predictions: all
	$(PYTHON) -m batlad predictcheck check $(SPEC) signoff/lpf3.toml

check: test check-tables check-predictions signoff

# CROSSING CORNERS
# The shortest benches at every corner of the spec file, the crossings
# (slow_cold, fast_hot) included, on the extracted netlists; int_op reads
# device quantities by name, so it runs on the schematic. Not part of make
# check; writes build/crossings/report.md.
crossings: gds netlists
	$(PYTHON) -m batlad crossings $(SPEC) signoff/lpf3.toml int_ac int_cm int_op --schematic int_op

# fu and the saturation margins of integ against IBIAS (0.3x to 3x) at the
# sign-off corners, model and ngspice; writes doc/integ_fu_ibias.svg.
integ-study: gds netlists
	$(PYTHON) -m batlad predictcheck sweep $(SPEC) signoff/lpf3.toml --plot doc/integ_fu_ibias.svg

clean:
	rm -rf build
