# Batlad

Batlad sizes current-mode ladder filters on IHP SG13G2 1.2 V CMOS
(`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`) and proves itself on one block,
`lpf3`: a differential third-order current-mode low-pass filter built from
mirror-based lossless integrators, with its bias reference and start-up.
The circuit follows "A Low Voltage Tunable CMOS Current Mode Filter"
(master's thesis, King Mongkut's Institute of Technology Ladkrabang, 2006).

## Set-up and use

On a fresh machine, two commands do all set-up and work:

    make          # installs missing Python packages, builds the device tables and every view into build/
    make check    # pytest, the checks of the tables, the model and the layout shapes, then the whole sign-off: signoff run signoff/lpf3.toml

CI (`.ci/run`) also runs `make check-area` after `make check`: it compares
the area model with the boxes of integ and of the filter core that `signoff
run` measured. `make
check` runs, besides pytest and the sign-off, the tables' check against
ngspice (`check-tables`), the integrator model's check against ngspice on
both forms of integ, the filter model's against the core's `core_ac`
and `core_op` on its schematic, and `core_thd`, `core_noise` and `core_cm`
on the extracted core beside the model (`check-predictions`), the bias reference's model
against ngspice at every corner (`check-reference`), and the layout generator's shapes in
`tests/cases/design/` through signoff's drc, lvs and pex
(`check-layouts`).

`make views` copies freshly written schematic netlists and xschem views
over the committed ones in `cells/` and `xschem/` after a change of sizes
in `design/lpf3.json`. `make size` runs the sizer on the spec file (not part
of `make`; for `specs/lpf3.toml` no point meets every constraint, so it
writes its best point with the missed constraints and ends with exit 1,
doc/sizer.md).
`make crossings` (not part of `make check`) runs the shortest benches of
`integ` at every corner of the spec file, the crossing corners included,
and writes `build/crossings/report.md`. `make integ-study` (not part of
`make check`) sweeps the bias of both forms against the model and redraws
`doc/integ_pmos_fu_ibias.svg` and `doc/integ_fu_ibias.svg`. `make polarity-study` (not part of `make check`)
prints int_ac at typical for both forms of integ, with and without the
bias devices' cascodes. `make core-study` (not part of `make check`, about
a minute) runs the filter core's benches on its schematic beside the
model, its 30 mismatch samples at typical and the cut-off rows at the bias
reference's current, and writes `build/core/report.md`, whose tables
doc/core.md quotes.
`make mc N=300` (not part of `make check`) runs the filter core's mismatch
rows with N fixed-seed samples each on the extracted netlist and writes
the mean, sigma, worst sample and count outside each row into
`build/mc/report.md`; a missing, zero or garbled N stops it.

The tool's commands:

    python3 -m batlad spec specs/lpf3.toml            # reads a spec file and prints what it holds
    python3 -m batlad tables build specs/lpf3.toml    # device tables of every corner, mismatch constants (make tables)
    python3 -m batlad tables query nmos typical --w 4 --l 5 --gm-id 5 --vds 0.6
    python3 -m batlad tables pelgrom                  # mismatch constants of both devices
    python3 -m batlad tables check specs/lpf3.toml    # tables against direct ngspice runs (make check-tables)
    python3 -m batlad tables note specs/lpf3.toml     # the figures of doc/tables.md
    python3 -m batlad ladder 3 butterworth            # prototype element values, DC gain, -3 dB point, attenuation at 3x
    python3 -m batlad ladder 3 chebyshev --ripple-db 1 --f3db-mhz 40   # ... and the integrators' time constants
    python3 -m batlad crossings specs/lpf3.toml signoff/lpf3.toml int_ac int_cm   # benches at every corner (make crossings)
    python3 -m batlad predict integ --corner typical  # the model's figures under the benches' names (--entry integ_nmos: the NMOS form)
    python3 -m batlad reference compare specs/lpf3.toml  # the candidate bias references' currents at every corner
    python3 -m batlad reference check specs/lpf3.toml    # the chosen reference's model against ngspice (make check-reference)
    python3 -m batlad variant build design/lpf3.json integ_nmos   # one design entry as the cell integ, with its own sign-off configuration
    python3 -m batlad variant check tests/cases/design/*.json     # signoff's drc, lvs and pex on each (make check-layouts)
    python3 -m batlad predictcheck check specs/lpf3.toml signoff/lpf3.toml --entry integ --schematic   # the model against signoff sim (make check-predictions; also on the NMOS cell)
    python3 -m batlad size specs/lpf3.toml --best     # area-minimising sizing over both forms and k: design/lpf3.json and build/size/lpf3.md (make size; --form, --k, --start, --reuse)
    python3 -m batlad core predict specs/lpf3.toml    # the filter model of lpf3_core at the sign-off corners and tune ends
    python3 -m batlad core check specs/lpf3.toml signoff/lpf3.toml   # its nominal figures against core_ac on the schematic (make check-predictions)
    python3 -m batlad core study specs/lpf3.toml signoff/lpf3.toml   # model and benches, 30 samples, core_op, reference ratio (make core-study)
    python3 -m batlad core thd specs/lpf3.toml signoff/lpf3.toml     # core_thd on the extracted core, its drive against core_op, the THD model beside it (make check-predictions)
    python3 -m batlad corenoise specs/lpf3.toml signoff/lpf3.toml    # the model's input noise and common-mode gain beside core_noise and core_cm (make check-predictions)
    python3 -m batlad mc signoff/lpf3.toml 300        # the core's mismatch rows with 300 samples (make mc N=300)
    python3 -m batlad area check specs/lpf3.toml build/signoff/lpf3/report.json   # area model against the drawn integ and core (make check-area)
    python3 -m batlad.xschem build/xschem             # xschem schematic, symbol and int_cm testbench of integ (make schematics; --design, --entry)

## Tools the project needs

- `signoff`: the project's sign-off command (`signoff help`). It runs the
  kit's DRC, LVS and extraction on our layouts and judges every row of the
  specification on the extracted netlists. Only a last line of
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the list of open items, `signoff/pending`.
- ngspice (with the kit's OSDI models), KLayout, Magic and Netgen, and the
  IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 or newer with numpy, scipy, klayout (the `klayout.db` module),
  matplotlib (the study plot) and pytest.

## What is here

| path | what |
|---|---|
| `specs/lpf3.toml` | the spec file the tool sizes to: order, response, cut-off range, swing, kit, limits file, corners |
| `design/lpf3.json` | the one source of sizes: the sizer's `lpf3` integrators and `integ` (PMOS form) with its missed constraints, `integ_nmos`, the NMOS form kept for the model's check, and `reference`, the chosen bias reference |
| `batlad/` | spec reader, device tables and mismatch fit, ladder prototype, integrator and filter models and their check, the sizer and the area model, circuit descriptions, netlist writer, layout primitives and cells, the core's placement and routing, crossing-corner runs |
| `cells/*.spice` | schematic netlists, written by `batlad.netlist`: `integ` and the filter core `lpf3_core` with its cells `integ1` to `integ3` |
| `xschem/` | xschem schematic and symbol of integ and an int_cm testbench, written by `batlad.xschem` |
| `benches/*.sp` | ngspice benches, parameters at the top, figures as `name = value` (`int_op.sp` for the PMOS form, `int_op_nmos.sp` for the NMOS form; `core_ac.sp` and `core_op.sp` for the core, the latter and the `.inc` files written from the design file) |
| `signoff/lpf3.limits.toml` | the locked specification (a copy, never edited) |
| `signoff/lpf3.toml` | cells, benches, faults and checks for `signoff` |
| `signoff/pending` | every figure, cell and fault not met or built yet, with its reason |
| `tests/` | pytest; `tests/cases/` holds own inputs (`tests/cases/design/` one design file for each integrator shape), `tests/faults/*.patch` are deliberate test bugs |
| `doc/` | the device tables and mismatch constants (`tables.md`), the integ cell, its measured figures and its model (`integ.md`), the filter and bias models (`models.md`), the sizer and its result (`sizer.md`), the filter core on its schematic beside the model (`core.md`), the design review table (`design_review.rst`), rules for parts not built yet (`parts.md`) |
| `tests/misses.md` | listed misses: cases not caught and weaknesses found, kept in view |

## State

`make check` ends in `SIGNOFF OPEN`. `integ` has its signal path in PMOS,
with cascoded NMOS sinks (architecture, section 2), and the sizer's units
(doc/sizer.md). It passes the kit's DRC, LVS and extraction with wire
resistance through `signoff`, and the rows judged on it (integrator_cm_gain,
integ_out_dc and the project's A0 row integ_a0) are met on its extracted
netlist at all three corners at its design bias (doc/integ.md names the
runs). The layout generator draws either form, one or two output pairs, k
down to 1.5 and lossy feedback, and six such shapes pass drc, lvs and pex.
The ladder's prototype matches scipy.signal's for every odd order 1 to 9.
The integrator model solves both forms and is compared with ngspice on the
PMOS integ's schematic and on the NMOS cell (doc/integ.md); the bias
reference is chosen and modelled (doc/models.md). The sizer searches both
forms and k = 1.5, 2 and 3 with the reference's modelled current; no point
meets every constraint of `specs/lpf3.toml` after seven attempts, and
`design/lpf3.json` holds the best one, attempt 7's, predicted to miss the
DC gain with 2.9 sigma of mismatch (doc/sizer.md). The filter core
`lpf3_core` is built from the design's `lpf3` entry, drawn by
`batlad/layout/core.py` and clean in the kit's DRC, LVS and extraction with
wire resistance; its rows are judged on the extracted netlist at the three
corners and both tune ends (doc/core.md). All are met but two. The DC gain
under mismatch, a binding row, misses with 4 of 60 samples outside at
typical, tune 0, and stands open in `signoff/pending` with its figure, and
the stretch row core_offset misses at both tune ends (`signoff run` of
2026-12-24). Off the sign-off corners, where no core row is judged, the
core at its tune ends misses both cut-off rows, f3db_low at ff, 85 C and
f3db_high at ss, -40 C, at tt, -40 C and at ss, 27 C (doc/core.md), which
`signoff/pending` gives on those two rows. The fault gm_half_width
(integ2's output copies at half width) is planted and caught by the core's
attenuation row. The device tables and mismatch constants are built from
the kit at the five corners of the spec file and pass their checks
(doc/tables.md). Every other row, cell and fault of the
specification stands in `signoff/pending` with its reason.
