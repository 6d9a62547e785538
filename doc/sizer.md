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
  of at least 1.5, design review R2). The cell draws k = 1.5 as two-unit
  copies now; the sizer does not search it yet.
- C1, the first integrator's capacitor. The others follow from the ladder:
  each is chosen so that its input node's whole capacitance, devices
  included, stands to the first one's as the g-values do (at typical,
  10 uA a unit). All integrators share the unit devices and the bias per
  unit, so every tau ratio holds at every corner and tune setting.
- The bias per unit at tune 0 and tune 1 is not searched. It is solved for
  the cut-off rows: f3db_low at (fastest corner, tune 0) and f3db_high at
  (slowest corner, tune 1), with the reference's current on the worse side,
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
| power | every sign-off corner, both tune ends | 5 % under the row | integrator model's supply currents, the reference's modelled branches and a stated 2 uA of start-up |
| saturation | every corner of the spec file, crossings included, tune 0 at the spread's low end and tune 1 at its high end | every signal device 10 mV past VDSsat | integrator model |
| common-mode loop | once | every leading minor positive | filter model |
| THD | typical, both tune ends | 0.2 % under the row | the first integrator alone near gm_o / (2 pi C) at the spec's swing, checked on the final point only |
| area | once | 10 % under the row | area model, with a stated 3000 um2 for the bias block |

The reference's current at each corner comes from its model
(`batlad/reference.py`, doc/models.md): the modelled current over its
typical one, with 3 sigma of its random part on the side worse for the row
at each of the four extremes. The saturation constraint takes both ends of
that range at every corner. The runs of 2026-12-22 below took a stated
1.4x spread instead (sqrt(1.4) off nominal at each extreme); the chosen
reference spreads 1.129x between fast_cold and slow_hot with its random
part. The integrator model was compared with ngspice on integ
(doc/integ.md); the filter-level figures are not compared yet, and the
report says so beside them. In the filter each node also carries the
output pairs that arrive at it (`models.arriving_load`, doc/integ.md).

## Result for specs/lpf3.toml

No design. The runs below (2026-12-22, 8 cores) use the integrator model
after two corrections made while they were analysed:

- The tables end at VSB 0.6 V and at a first non-zero VDS of 50 mV. The
  model therefore found no operating point at high bias, where the cascodes
  and their replica sit above 0.6 V and the gate line's copy sits in deep
  triode. ngspice still found every device saturated there: for one of the
  first runs' best points (unit NMOS 1.13/2.44 um, cascode 5.8/0.86 um, PMOS
  5.2/1.15 um, mtr 0.55/1.73 um), `signoff sim ... int_op --schematic` in a
  scratch copy of the project read a least margin of 37.5 mV at typical and
  34 uA. The model now reads 35.8 mV there. The tables now reach VSB 0.9 V,
  and the drain current alone is taken proportional to VDS under 50 mV
  (doc/tables.md).
- The input node was searched only below V_B. Short main devices put V(IN)
  above V_B, where the cascode is still saturated. The search now runs up to
  VDD.

The runs:

1. `python3 -m batlad size specs/lpf3.toml` (2808 evaluations, 5.4
   minutes). Best point: k = 2, unit NMOS 0.91/0.19 um, cascode 7.72/0.69
   um, PMOS 0.68/1.11 um, mtr 0.58/0.5 um, C1 0.22 pF, 7688 um2. The cut-off
   rows are met. It misses the main devices' saturation at tune 0 at
   fast_hot (-16.9 mV) and fast_cold (0.7 mV, against 10 mV). The DC gain
   with 3 sigma of mismatch spans -13.9 to +1.3 dB at typical against -6.4
   to -5.6 dB.
2. The same with popsize 16 and 24 generations for k = 2 and 3 (7200
   evaluations, 13.6 minutes, report kept out of the tree). Best point:
   k = 2, unit NMOS 1.07/0.13 um, cascode 7.54/0.57 um, PMOS 2.64/0.53 um,
   mtr 0.55/0.53 um, C1 0.52 pF, 10082 um2, IBIAS 3.6 and 26.7 uA a unit at
   tune 0 and 1. It misses saturation at fast_hot (5.5 mV at tune 0, 9.2 mV
   at tune 1) and fast_cold (7.2 mV), and the DC gain with mismatch (-13.4 to
   +0.4 dB).
3. Around the second point, larger main units (2-8 um by 0.13-0.5 um) with
   two mtr sizes (21 points evaluated in a scratch script, not kept) bring
   the gain's spread down only slightly. Every one of them drives the
   cascodes at fast_hot 25-160 mV into triode.

Saturation windows of these points (`sizer.saturation_window`, 10 mV on
every signal device):

| sizes | typical | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| attempt 1 | 1.4-34.3 uA | 0.5-20.7 | 2.7-48.2 | 0.5-57.0 | 4.5-14.7 |
| attempt 2 | 1.6-67.5 | 0.6-40.7 | 3.8-80.0 | 0.5-67.5 | 3.8-29.0 |
| hand-started integ | 10.5-17.5 | 7.5-12.4 | 12.4-29.0 | 12.4-48.2 | none |

The cut-off rows need the bias of each corner to tune by about 8.8x.
- fu spreads 1.66x between slow_hot and fast_cold at one bias.
- The cut-off must span 25 to 50 MHz.
- The reference's spread adds 1.4x between the two extremes.
- fu follows the bias to the power 0.65 (doc/integ.md).

So (2 x 1.66)^(1/0.65) x 1.4 = 8.8, or 10.3 with the sizer's 5 % margins on
both cut-off rows. Small, short main devices open the window that wide at
four corners, and at fast_hot to 3.3-7.6x.

The two mismatch rows ask the opposite. Holding the DC gain within
+-0.5 dB in all 30 samples takes a sigma of about 0.13 dB. The filter model
gives about 0.1 dB per 1 % of unit mismatch (pair figure), so the units
must match to about 1.2 %. With the kit's constants (doc/tables.md) that
is a gate area of about 5 um2 at a gm/ID of 5 and 13 um2 at 8. Main units
that large lower V(IN) and leave the cascodes no room at fast_hot, where
VT is lowest. The sizer finds no point that meets the cut-off rows, the
mismatch rows and saturation at every corner together.

The corners and the spread alone are already enough to miss. A scratch spec
(not kept) equal to `specs/lpf3.toml` but for a cut-off range of 25-26 MHz,
run with the default budget, also ends with no design. It needs only
(27.3/23.75 x 1.66)^(1/0.65) x 1.4 = 3.8x of tuning, and its best point has
windows of 3.9x at fast_hot and 12.6-81x elsewhere. It still misses the DC
gain with mismatch (-12.8 to +0.1 dB) and fast_cold's saturation (3.9 mV),
so the mismatch rows and the fast corners bind even without the tuning
range.

What would make the specification reachable is a design decision beyond
sizes:
- a way to match the mirrors better than their gate area allows, such as
  common-centroid arrays of larger units with their own bias, or a trim;
- a cascode bias that leaves the main devices more room at fast_hot;
- a tuning that does not move every integrator's bias over 9x, such as a
  switched capacitor or switched output units beside the bias;
- or a bias reference whose current tracks the integrators' gm.

The mismatch model has not been compared with ngspice yet (tests/misses.md
row 16). A factor of 2 in it would move the unit area by 4x, so the 30-sample
run on the core should come first. Until then `integ` keeps its
hand-started sizes, T1 stays open (tests/misses.md rows 12 and 18), and the
pending row `scope:step:sizing` says why.

## The sizer on a reachable spec

`tests/cases/size/narrow.toml` has one corner (typical) and a cut-off range
of 25-28 MHz in its own limits file. The sizer meets it: with popsize 4,
3 generations and k = 2 (144 evaluations, 59 s on 2 workers in the test
run of 2026-12-23) it gives k = 2, unit NMOS 1.04/1.42 um, cascode
7.16/0.33 um, PMOS 0.54/0.31 um, mtr 1.96/8.38 um, C1 0.22 pF and
9201 um2, with f3db_low and the DC gain with mismatch active. The area
was 8930 um2 while the area model added devices for the second output pair
and drew the lossy ends with k feedback units; measured on each
integrator's own layout plan, the two-output integrators are 8.4 % larger
and the lossy first one 4.5 % smaller. `tests/cases/size/power_tiny.toml` (power under
10 uW) and `range_wide.toml` (25-250 MHz) fail with exit 1 and no design
file; `tests/test_sizer.py` holds all three.

## Area model

`batlad/area.py` measures the layout's own plan of integ
(`batlad/layout/cells.py`, `plan_integ`), which places the primitives from
their arithmetic geometry (`batlad/layout/geometry.py`). The drawing is
that plan, and the primitive tests hold each drawn primitive to its
arithmetic geometry. The geometry takes sizes off the 5 nm grid as the
sizer passes them. On twelve size sets of both forms (the committed
entries, a k = 2 set, a k = 4 set with narrow fingers, two sets
with a 60 x 45 um capacitor, and every shape of `tests/cases/design/`) the
model's box equals the drawn box to the nm, and each primitive's box and
ports equal its drawing (`tests/test_area.py`). `make check-area`, called
by `.ci/run` after `make check`, compares the model with the box that
`signoff run` measured (`integ.area_um2`) and fails past 3 % or on a
missing report or figure.
