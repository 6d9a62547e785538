# The sizer

`python3 -m batlad size SPEC` sizes the filter of a spec file for the
smallest modelled area (`batlad/sizer.py`). It writes `design/NAME.json`
(or `--out FILE`) and a report in `build/size/NAME.md`. When no point meets
every constraint it ends with exit 1, names the constraints missed at the
best point found, and writes nothing to `design/`. The report is written
in both cases.

## Variables and search

- Unit W and L of the main devices and copies, of the cascodes and their
  replicas, of the PMOS sources, and of the V_B replica's triode device
  `mtr`.
- The mirror ratio k, 2, 3 or 4 main units per one-unit output copy (k
  of at least 1.5, design review R2). k = 1.5 would need output copies of
  two units, which the cell does not draw yet.
- C1, the first integrator's capacitor. The others follow from the ladder:
  each is chosen so that its input node's whole capacitance, devices
  included, stands to the first one's as the g-values do (at typical,
  10 uA a unit). All integrators share the unit devices and the bias per
  unit, so every tau ratio holds at every corner and tune setting.
- The bias per unit at tune 0 and tune 1 is not searched. It is solved for
  the cut-off rows: f3db_low at (fastest corner, tune 0) and f3db_high at
  (slowest corner, tune 1), with the reference's spread on the worse side,
  first from the ideal ladder and then from the whole filter model.

W and L snap to 0.01 um, MIM sides to 0.1 um. The search is scipy's
differential evolution with seed 1, popsize 8 a variable and 12
generations for each k, 2808 evaluations in all (`--popsize`,
`--generations`, `--k` change the count). The same spec and tables give the
same design file; `tests/test_sizer.py` runs the command twice and compares
the bytes. Candidates are evaluated on 8 worker processes.

## Constraints and their margins

| constraint | where | limit with margin | model |
|---|---|---|---|
| f3db_low | every sign-off corner, tune 0 | 5 % under the row | integrator model, filter model |
| f3db_high | every sign-off corner, tune 1 | 5 % over the row | the same |
| DC gain | every sign-off corner, both tune ends | 0.1 dB inside the row; at typical also 3 sigma of mismatch | filter model with each integrator's A0 and pole; sigma from the mismatch constants |
| attenuation at 3x | the same | 0.5 dB over the row; at typical also 3 sigma | the same |
| power | every sign-off corner, both tune ends | 5 % under the row | integrator model's supply currents, 50 uA of bias block |
| saturation | every corner of the spec file, crossings included, tune 0 at the spread's low end and tune 1 at its high end | every signal device 10 mV past VDSsat | integrator model |
| common-mode loop | once | every leading minor positive | filter model |
| THD | typical, both tune ends | 0.2 % under the row | the first integrator alone near gm_o / (2 pi C) at the spec's swing, checked on the final point only |
| area | once | 10 % under the row | area model, with a stated 3000 um2 for the bias block |

The reference's spread follows `batlad/models.py`: sqrt(1.4) off nominal on
the side worse for the row at each of the four extremes. The saturation
constraint takes both ends of the spread at every corner, because the
reference may sit anywhere in it. The integrator model was compared with
ngspice on integ (doc/integ.md); the filter-level figures are not compared
yet, and the report says so beside them.

## Result for specs/lpf3.toml

No design. The runs below (2026-12-22, 8 cores) use the integrator model
after one correction: the first runs found no operating point above about
15-25 uA a unit, where ngspice still found every device saturated. For one
of those runs' best points (unit NMOS 1.13/2.44 um, cascode 5.8/0.86 um,
PMOS 5.2/1.15 um, mtr 0.55/1.73 um), `signoff sim ... int_op --schematic`
in a scratch copy of the project read a least margin of 37.5 mV at typical
and 34 uA; the model now reads 35.8 mV there. The
cascode's replica and the cascodes sat above the tables' last VSB of
0.6 V, and the PMOS gate line's copy needed a VDS under the first 50 mV of
the grid. The tables now reach VSB 0.9 V, and the drain current alone is
taken proportional to VDS under 50 mV (doc/tables.md).

1. `python3 -m batlad size specs/lpf3.toml` (2808 evaluations, 3.0
   minutes). Best point: k = 2, unit NMOS 1.06/1.44 um, cascode 3.64/0.42
   um, PMOS 5.12/0.21 um, mtr 1.04/2.73 um, C1 0.93 pF, 14965 um2. It misses
   f3db_high by far (11.0 MHz at slow_hot, tune 1, against 52.5 MHz with
   margin), the DC gain with mismatch (-10.4 dB against -6.4 dB at typical)
   and the cascode's saturation at fast_hot (-25.6 mV).
2. The same with popsize 16 and 24 generations for k = 2 and 3 (7200
   evaluations, 6.0 minutes, report kept out of the tree). Best point: k = 2,
   unit NMOS 1.32/3.86 um, cascode 7.07/0.34 um, PMOS 7.88/0.84 um, mtr
   0.65/2.82 um, C1 0.23 pF, 12024 um2. It misses f3db_high (13.9 MHz at
   slow_hot) and the DC gain (-7.69 dB at typical with mismatch).
3. The saturation windows of these points and of the hand-started sizes
   (`sizer.saturation_window`, 10 mV on every signal device):

| sizes | typical | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| attempt 1 | 17.5-48.2 uA | 12.4-34.3 | 24.5-67.5 | 20.7-57.0 | 17.5-20.7 |
| attempt 2 | 5.3-29.0 | 3.8-20.7 | 8.9-40.7 | 6.3-34.3 | 4.5-17.5 |
| hand-started integ | 10.5-17.5 | 7.5-12.4 | 12.4-29.0 | 12.4-48.2 | none |

The cut-off rows need the bias of each corner to tune by about 8.8x. fu
spreads 1.66x between slow_hot and fast_cold at one bias, the cut-off must
span 25 to 50 MHz, the reference's spread adds 1.4x between the two
extremes, and fu follows the bias to the power 0.65 (doc/integ.md):
(2 x 1.66)^(1/0.65) x 1.4 = 8.8, or 10.3 with the sizer's 5 % margins on
both cut-off rows. Where the reference may sit anywhere in its spread at a
corner, the window must hold 12.4x. The windows found reach 5.4x at most
corners and 3.9x at fast_hot. Long main devices, which the DC gain asks for
(A0 at least 28.7 dB before mismatch, doc/integ.md), load the input node and
lower gm/ID, so the bias for 52.5 MHz lies beyond the window's top; short
ones leave the DC gain and its mismatch far out. The sizer finds no point
that meets the cut-off rows, the DC gain and saturation together.

The window is set by two limits. At low bias the main device's drain, held
by the triode replica `mtr` near VDSsat, falls under VDSsat as the device
leaves strong inversion. At high bias the cascode's drain-source voltage,
V(IN) less V_X, shrinks under the cascode's VDSsat; at fast_hot the main
device's low VT leaves the least room, and fast_hot bounds every window
found. A scratch estimate (not kept) with an ideal V_B, V_X placed exactly
at the main device's VDSsat, gives 5.8-56 uA at fast_hot and at least
0.5-47 uA at the other corners for a main unit of 1/1 um and a cascode of
8/0.13 um: 8.1x at all corners together, still short of 10.3x.

The corners and the spread alone already exceed the window. A scratch spec
(not kept) equal to `specs/lpf3.toml` but for a cut-off range of 25-26 MHz,
run with the default budget, also ends with no design. The corners, the
spread and the 5 % margins ask (27.3/23.75 x 1.66)^(1/0.65) x 1.4 = 3.8x.
Its best point keeps every device saturated over 7.6-10.7x at four corners
but 2.8x at fast_hot (10.5-29 uA), so f3db_low cannot be reached at
fast_cold without leaving the window (58 MHz against 23.75 MHz), and its
small units leave the DC gain with mismatch at -9.3 dB.

What would make the specification reachable is a design decision beyond
sizes: a V_B that places V_X in the middle of the window over the tuning
range, a tuning that does not move every integrator's bias over 9x (a
switched capacitor or switched output units beside the bias), or a bias
reference whose current tracks the integrators' gm, which would remove the
1.66x of the corners. Until then `integ` keeps its hand-started sizes, T1
stays open (tests/misses.md rows 12 and 18), and the pending row
`scope:step:sizing` says why.

## The sizer on a reachable spec

`tests/cases/size/narrow.toml` has one corner (typical) and a cut-off range
of 25-28 MHz in its own limits file. The sizer meets it: with popsize 4,
3 generations and k = 2 (144 evaluations, 20 seconds on 2 workers) it gives
k = 2, unit NMOS 1.04/1.42 um, cascode 7.16/0.33 um, PMOS 0.54/0.31 um,
mtr 1.96/8.38 um, C1 0.22 pF and 8930 um2, with f3db_low and the DC gain
with mismatch active. `tests/cases/size/power_tiny.toml` (power under
10 uW) and `range_wide.toml` (25-250 MHz) fail with exit 1 and no design
file; `tests/test_sizer.py` holds all three.

## Area model

`batlad/area.py` computes each primitive and the integ cell from the same
rule constants and placement steps as the layout code. On four size sets
drawn into a layout (the committed design, a k = 2 set, a k = 4 set with
narrow fingers and a k = 1 set with a 60 x 45 um capacitor) the model's
box equals the drawn box to the nm, and the MIM plate areas agree exactly
(`tests/test_area.py`). `make check-area`, called by `.ci/run` after
`make check`, compares the model with the box that `signoff run` measured
(`integ.area_um2`) and fails past 3 % or on a missing report or figure.
The model repeats the layout's arithmetic, so a change of the layout code
needs the same change here; the primitive tests fail when they drift.
