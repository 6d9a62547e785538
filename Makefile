PYTHON ?= python3
SPEC   := specs/lpf3.toml
CELLS  := integ lpf3_core
TABLES := build/tables/mismatch.json

.PHONY: all deps tables netlists schematics views gds check test check-tables check-predictions check-reference check-layouts signoff check-area mc crossings integ-study core-study polarity-study size clean

all: deps tables netlists schematics gds

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c "import numpy, scipy, klayout.db, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy scipy klayout pytest matplotlib

# DEVICE TABLES
# One ngspice run per corner of the spec file and one mismatch run per
# device, side by side on every core this process may use (BATLAD_JOBS=N to choose).
tables: $(TABLES)

$(TABLES): $(SPEC) signoff/lpf3.limits.toml batlad/spec.py batlad/tables.py batlad/tablescmd.py batlad/mismatch.py
	$(PYTHON) -m batlad tables build $(SPEC)

check-tables: tables
	$(PYTHON) -m batlad tables check $(SPEC)

# VIEWS
# Schematic netlists go to build/cells/; the committed copies in cells/
# are what signoff's LVS and benches read, and its rebuilt check fails
# when they differ. The bench includes (bias currents, and the bench-side
# copies of the core's sinks) and the core's op bench, written from the
# design file, go to build/benches/ and are held to benches/ the same way.
# The xschem schematic, symbol and testbench of integ go to build/xschem/,
# committed in xschem/ under the same check. After a change of sizes:
# make views.
netlists:
	$(PYTHON) -m batlad.netlist build/cells build/benches

schematics:
	$(PYTHON) -m batlad.xschem build/xschem

views: netlists schematics
	cp build/cells/*.spice cells/
	cp build/benches/integ_bias.inc build/benches/core_bias.inc build/benches/core_op.sp \
	  build/benches/core_sink.inc benches/
	mkdir -p xschem
	cp build/xschem/* xschem/

gds:
	$(PYTHON) -m batlad.layout.build build/gds $(CELLS)

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q --durations=25

signoff: all
	signoff run signoff/lpf3.toml

# The integrator model against signoff sim runs: int_ac, int_cm and int_op
# at three biases a sign-off corner, int_thd, fu at half and twice the bias
# at typical, and on the PMOS form the node's loss split (int_loss). The
# PMOS integ is compared on its schematic, as the model leaves the wiring
# out; the NMOS form, built from the design's integ_nmos entry as a cell of
# its own in build/variants/, with int_ac and int_cm on its extracted
# netlist, as before the flip. The filter model of the core against
# core_ac on the core's schematic at the sign-off corners and tune ends;
# core_thd on the extracted core at the same points, its drive against
# core_op's sink current on the schematic and its THD against ngspice's
# fourier, with the sizer's THD model beside it (build/core/thd.md); the
# model's input noise and common-mode gain beside core_noise and core_cm
# on the extracted core (build/core/noise_cm.md).
NMOS_VARIANT := build/variants/lpf3.integ_nmos/signoff.toml

check-predictions: all
	$(PYTHON) -m batlad predictcheck check $(SPEC) signoff/lpf3.toml --entry integ --schematic
	$(PYTHON) -m batlad core check $(SPEC) signoff/lpf3.toml
	$(PYTHON) -m batlad core thd $(SPEC) signoff/lpf3.toml
	$(PYTHON) -m batlad corenoise $(SPEC) signoff/lpf3.toml
	$(PYTHON) -m batlad variant build design/lpf3.json integ_nmos
	$(PYTHON) -m batlad predictcheck check $(SPEC) $(NMOS_VARIANT) --entry integ_nmos

# The bias reference's model against an ngspice .op of its netlist at
# every corner of the spec file, within 5 %.
check-reference: tables
	$(PYTHON) -m batlad reference check $(SPEC)

# The layout generator on every integrator shape of tests/cases/design
# (either form, two output pairs, two-unit copies, lossy feedback, bias
# cascodes): signoff's drc, lvs and pex on each, side by side.
check-layouts: deps
	$(PYTHON) -m batlad variant check tests/cases/design/*.json

check: test check-tables check-predictions check-reference check-layouts signoff

# The area model of integ and of the filter core against the drawn areas
# in the report that the last signoff run left (integ.area_um2,
# lpf3_core.area_um2), each within 3 %; it also prints the core's integrators'
# boxes summed. It runs no signoff itself: .ci/run calls it after make
# check, and a missing report or figure fails.
check-area:
	$(PYTHON) -m batlad area check $(SPEC) build/signoff/lpf3/report.json

# MONTE CARLO
# The filter core's rows with samples in the sign-off configuration, run
# with N fixed-seed samples each at the row's corners and tune points on
# the extracted netlist: make mc N=300 (BATLAD_JOBS=4 to choose the cores).
# N is passed on even when unset, so that the command's own error stops
# make. Not part of make check; writes build/mc/report.md.
mc: gds netlists
	$(PYTHON) -m batlad mc signoff/lpf3.toml '$(N)'

# CROSSING CORNERS
# The shortest benches at every corner of the spec file, the crossings
# (slow_cold, fast_hot) included, on the extracted netlists; int_op reads
# device quantities by name, so it runs on the schematic. Not part of make
# check; writes build/crossings/report.md.
crossings: gds netlists
	$(PYTHON) -m batlad crossings $(SPEC) signoff/lpf3.toml int_ac int_cm int_op --schematic int_op

# A0 of integ in both forms, with and without the bias devices' cascodes
# (design review V1): int_ac at typical, 10 uA, on each form's extracted
# layout.
# Not part of make check.
POLARITY_CASES := pmos_k3 pmos_k3_uncascoded nmos_k3 nmos_k3_cascoded

polarity-study: deps
	@for c in $(POLARITY_CASES); do \
	  config=$$($(PYTHON) -m batlad variant build tests/cases/design/$$c.json integ) || exit 1; \
	  out=$$(signoff sim $$config int_ac --corner typical --at ibias=10u) || exit 1; \
	  printf '%s: %s\n' $$c "$$(echo "$$out" | head -n 1)"; \
	done

# SIZING
# Not part of make (about an hour on 8 cores over both forms and k). For
# specs/lpf3.toml no point meets every constraint, so the run writes its
# best point with the missed constraints into design/lpf3.json and ends
# with exit 1; then make views. doc/sizer.md gives the command of each
# recorded attempt, the design's included.
size:
	$(PYTHON) -m batlad size $(SPEC) --best

# fu and the saturation margins of both forms against IBIAS (0.3x to 3x) at
# the sign-off corners, model and ngspice; writes doc/integ_pmos_fu_ibias.svg
# (PMOS integ, schematic) and doc/integ_fu_ibias.svg (NMOS form).
integ-study: gds netlists
	$(PYTHON) -m batlad predictcheck sweep $(SPEC) signoff/lpf3.toml --entry integ --schematic --plot doc/integ_pmos_fu_ibias.svg
	$(PYTHON) -m batlad variant build design/lpf3.json integ_nmos
	$(PYTHON) -m batlad predictcheck sweep $(SPEC) $(NMOS_VARIANT) --entry integ_nmos --plot doc/integ_fu_ibias.svg

# The filter core on its schematic beside the filter model: core_ac and
# core_op at the sign-off corners and tune ends, 30 mismatch samples at
# typical, and the cut-off rows at the bias reference's modelled current.
# Writes build/core/report.md, whose tables doc/core.md quotes. Not part
# of make check (about a minute on 8 cores).
core-study: all
	$(PYTHON) -m batlad core study $(SPEC) signoff/lpf3.toml

clean:
	rm -rf build
