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

No design. Three attempts:

1. `python3 -m batlad size specs/lpf3.toml` (2808 evaluations, 2 minutes on
   8 cores, 2026-12-22). Best point: k = 4, unit NMOS 1.1/1.54 um, cascode
   6.18/0.43 um, PMOS 1.28/0.83 um, mtr 0.58/1.45 um, C1 0.27 pF, area
   10089 um2. It misses f3db_high by a wide margin (14.1 MHz at slow_hot,
   tune 1, against 52.5 MHz), the DC gain with mismatch (-8.26 dB against
   -6.4 dB at typical) and the saturation of mm at fast_cold and fast_hot.
2. The same with popsize 16 and 24 generations for k = 2 and 3 (7200
   evaluations, 5 minutes). Best point: k = 3, C1 0.55 pF, area 13922 um2.
   It misses f3db_high (9.3 MHz at slow_hot) and the DC gain in the same way.
3. Saturation windows of the best points, of the hand-started sizes and of
   scratch searches (`sizer.saturation_window`, and scratch scripts over
   400 random sizes and a grid of mtr sizes, not kept).

| sizes | typical | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| attempt 1 | 5.3-12.4 uA | 3.8-10.5 | 8.9-20.7 | 4.5-14.7 | none |
| attempt 2 | 7.5-20.7 | 4.5-17.5 | 10.5-34.3 | 3.2-24.5 | 10.5-20.7 |
| hand-started integ | 10.5-17.5 | 7.5-12.4 | 12.4-29.0 | 12.4-34.3 | none |

The cut-off rows need the bias of each corner to tune by about 8.8x. fu
spreads 1.66x between slow_hot and fast_cold at one bias, the cut-off must
span 25 to 50 MHz, the reference's spread adds 1.4x between the two
extremes, and fu follows the bias to the power 0.65 (doc/integ.md):
(2 x 1.66)^(1/0.65) x 1.4 = 8.8, or 10.3 with the sizer's 5 % margins on
both cut-off rows. Where the reference may sit anywhere in its
spread at a corner, the window must hold 12.4x. The windows found are
2-4x at most corners (7.6x at slow_cold for attempt 2, under 2x at
fast_hot), and none common to all five corners is wider than 1.7x. The sizer can therefore trade the f3db rows only
against saturation, and it finds no point that meets both.

The window is set by two limits. At low bias the main device's drain, held
by the triode replica `mtr` near VDSsat, falls under VDSsat as the device
leaves strong inversion. At high bias the cascode's drain-source voltage,
V(IN) less V_X, shrinks under the cascode's VDSsat; at fast_hot the main
device's low VT leaves the least room. A scratch estimate with an ideal
V_B, V_X placed exactly at the main device's VDSsat, gives windows of
5.8-56 uA at fast_hot and at least 0.5-47 uA at the other corners for a
main unit of 1/1 um and a cascode of 8/0.13 um: 8.1x at all corners
together, still short of 8.8x. The replica, not the sizes, limits the
design first, and at 1.2 V the cascoded input stack is near its end even
with a V_B that follows the window.

The corners and the spread alone already exceed the window. A scratch spec
(not kept) equal to `specs/lpf3.toml` but for a cut-off range of 25-26 MHz,
run with the default budget (2808 evaluations, 2026-12-22), also ends with
no design: its best point keeps every device saturated over 2.0-2.8x at
each corner, while the corners, the spread and the 5 % margins ask
(27.3/23.75 x 1.66)^(1/0.65) x 1.4 = 3.8x, and it misses f3db_high (8.9 MHz at slow_hot against 27.3 MHz
with margin) and the DC gain with mismatch (-7.63 dB against -6.4 dB).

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
