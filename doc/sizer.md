# The sizer

`python3 -m batlad size SPEC` sizes the filter of a spec file for the
smallest modelled area (`batlad/sizer.py`). It writes `design/NAME.json`
(or `--out FILE`) and a report in `build/size/NAME.md`. When no point meets
every constraint it ends with exit 1 and names the constraints missed at
the best point found; without `--best` it writes no design file, and with
`--best` it writes the best point, each missed constraint with its
predicted value under the design file's `missed` key, and still exits 1.
The report is written in every case. Entries of the design file that the
sizer does not size (`integ_nmos`, `reference`) are kept as they were.

## Variables and search

- The form of the signal path, PMOS or NMOS (the design's `signal`), and
  the mirror ratio k = 1.5, 2 or 3 (k of at least 1.5, design review R2);
  k = 1.5 is three main units over two-unit output copies. Each form and
  k is one search, six in all (`--form`, `--k` choose fewer).
- Unit W and L of the main devices and copies, of the cascodes and their
  replicas, of the bias devices (the sinks in the PMOS form, the sources in
  the NMOS form) and of their cascodes, of the V_B replica's triode device
  `mtr`, and of the triode of the bias devices' cascode line. The bias
  devices are cascoded in both forms (design review V1).
- W and L of the bias lines' own devices (design review P2): `line_bias`
  (`mbr`, the line's copy of the bias unit), `line_bias_cascode` (`mbcd`,
  `mbcd2`, `mbcr`) and `line_cascode` (`mcr`, `mcr2`). Each integrator's
  line sets its whole unit bias, so its mismatch moves that integrator's
  tau; the triodes `mtr`, `mtr2`, `mbt` and `mbt2` are the two triode
  variables above. A design entry without these keys copies the units.
- C1, the first integrator's capacitor. The others follow from the ladder:
  each is chosen so that its input node's whole capacitance, devices and
  arriving outputs included, stands to the first one's as the g-values do
  (at typical, 10 uA a unit). All integrators share the unit devices and
  the bias per unit, so every tau ratio holds at every corner and tune
  setting.
- The bias per unit at tune 0 and tune 1 is not searched. It is solved for
  the cut-off rows: f3db_low at (fastest corner, tune 0) and f3db_high at
  (slowest corner, tune 1), with the reference's current on the worse side,
  first from the ideal ladder and then from the whole filter model.

W and L snap to 0.01 um, MIM sides to 0.1 um. Each search is scipy's
differential evolution with seed 1, popsize 8 a variable and 12
generations over the 19 variables, 1976 evaluations for each of the six
(`--popsize`, `--generations` change the count). `--start DESIGN` puts
the first integrator of DESIGN's `lpf3` entry among the first candidates of
the search of its form and k. The crossing corners' saturation is
held as well; when no shape then meets every constraint, the six searches
run again without the crossings, and if that finds a design, the report
says that the crossings alone left none and gives their least margin and
A0. The same spec and tables give the same design file;
`tests/test_sizer.py` runs the command twice and compares the bytes.
Candidates are evaluated on 8 worker processes.

## Constraints and their margins

| constraint | where | limit with margin | model |
|---|---|---|---|
| f3db_low | every sign-off corner, tune 0 | 5 % under the row | integrator model, filter model |
| f3db_high | every sign-off corner, tune 1 | 5 % over the row | the same |
| f3db under mismatch | the fastest corner at tune 0 and the slowest at tune 1, the reference at its modelled current there | f3db plus (tune 0) or less (tune 1) 2.9 sigma of mismatch, 5 % inside the row | filter model; sigma of f3db from the units and the bias lines (doc/models.md) |
| DC gain | every sign-off corner, both tune ends | 0.1 dB inside the row with 2.9 sigma of mismatch on either side | filter model with each integrator's A0 and pole; sigma from each unit's gm mismatch (doc/models.md) |
| attenuation at 3x | the same | 0.5 dB over the row with 2.9 sigma | the same, with the bias lines |
| power | every sign-off corner, both tune ends | 5 % under the row | integrator model's supply currents, the reference's modelled branches and a stated 2 uA of start-up |
| saturation | every corner of the spec file, crossings included (second pass without them, above), tune 0 at the low end of the reference's range and tune 1 at its high end | every device of the cell, signal, sinks and bias lines, 10 mV past VDSsat; the lines' triodes are in triode by design | integrator model |
| common-mode loop | once | every leading minor positive | filter model |
| THD | typical, both tune ends | 0.2 % under the row | the first integrator alone near gm_o / (2 pi C), driven with the spec's swing (0.3) of I_B1 on each input, I_B1 the DC current of its input-node sink (design review W3), checked on the final point only |
| area | once | 10 % under the row | area model of the placed and routed core (`area.core_parts`: the integrators, the gaps, the rails and the channel), with a stated 3000 um2 for the bias block |

The reference's current at each corner comes from its model
(`batlad/reference.py`, doc/models.md): the modelled current over its
typical one, with 3 sigma of its random part on the side worse for the row
at each of the four extremes. The saturation constraint takes both ends of
that range at every corner. The runs of 2026-12-22 below took a stated
1.4x spread instead (sqrt(1.4) off nominal at each extreme); the chosen
reference spreads 1.129x between fast_cold and slow_hot with its random
part. The integrator model was compared with ngspice on integ
(doc/integ.md), and the filter model on the core's schematic (doc/core.md).
In the filter each node also carries the output pairs that arrive at it
(`models.arriving_load`, doc/integ.md).

The bias per unit at tune 0 is the lower of two solutions: the cut-off
row with the reference at its worse end, and f3db with 2.9 sigma of
mismatch at the reference's modelled current. The tune-1 bias is the
higher of the two. The second solution reads the relative sigma of f3db at
the first and solves again, twice, as the sigma grows when the bias
falls.

All integrators of a sizer point share one bias per unit, so every input
node sits at one level and an output pair's drains sit where the sender's
own stacks do. The output stacks' margins at the receiving node (design
review W2) therefore equal the cell's own here; the core model judges
them at each receiving node (doc/core.md).

The gain's centre (design review P4) is held at every point with its
spread. It is moved by A0, through the lengths of the cascode units and of
the sinks' cascodes, which the search already varies. We did not add the
ends' loss as a variable: the loss is a whole number of output-copy units,
and a fractional feedback copy would be a width ratio, which does not copy
current faithfully.

## Attempts for specs/lpf3.toml

No run has found a design. Each run for `specs/lpf3.toml` that ended
without one is an attempt:

| attempt | date | what changed | evaluations, time (8 cores) | best point | what bound, by how much |
|---|---|---|---|---|---|
| 1 | 2026-12-22 | the first sizer: NMOS form, plain PMOS sources, k = 2, 3, 4, stated 1.4x reference spread | 2808, 5.4 min | k = 2, 7688 um2 | saturation at fast_hot, tune 0 (-16.9 mV) and fast_cold (0.7 mV) against 10 mV; DC gain with 3 sigma of mismatch -13.9 to +1.3 dB against -6.4 to -5.6 |
| 2 | 2026-12-22 | popsize 16, 24 generations, k = 2 and 3 | 7200, 13.6 min | k = 2, 10082 um2 | saturation at fast_hot (5.5, 9.2 mV) and fast_cold (7.2 mV); DC gain with mismatch -13.4 to +0.4 dB |
| 3 | 2026-12-23 | the bias reference's modelled current at each corner in place of the 1.4x spread (doc/models.md) | 2808, 10.7 min | NMOS, 2.04-11.3 uA a unit | 12 constraints: DC gain at every sign-off corner, attenuation with 3 sigma at typical, saturation at fast_hot and fast_cold, tune 0 |
| 4 | 2026-12-23 | both forms and k = 1.5, 2, 3, cascoded bias devices in both forms, the model of either form, arriving outputs on each node, 2.9 sigma | 16224 (two passes), 41 min | PMOS, k = 2, 12473 um2 | f3db_high at tune 1 (32.4 MHz at slow_hot, 40.1 at typical, 49.7 at fast_cold against 52.5); DC gain with 2.9 sigma at typical (-7.07 to -5.30 dB at tune 0); saturation at fast_cold, tune 0 (4.3 mV) and at the crossings, tune 0 (9.6, 9.8 mV) |
| 5 | 2026-12-23 | the PMOS form at k = 1.5 alone, popsize 12 and 24 generations | 7800 (two passes), 30 min | PMOS, k = 1.5, 14451 um2, the core's first design | DC gain with 2.9 sigma at typical (-7.19 to -5.13 dB at tune 0, -6.78 dB at tune 1, against -6.4 to -5.6); saturation at fast_hot, tune 0 (-2.6 mV) |
| 6 | 2026-12-23 | the mended filter model (gm mismatch, the bias lines, doc/models.md), the bias lines' own sizes as variables, every device's saturation, the gain and attenuation with 2.9 sigma at every corner, the cut-off under mismatch, THD at 0.3 x I_B1; PMOS, k = 1.5, popsize 10 and 16 generations | 6460 (two passes), 24 min | PMOS, k = 1.5, 13391 um2 | 21 constraints: DC gain with 2.9 sigma at every corner, attenuation with 2.9 sigma at tune 0 (18.5-20.5 dB against 24.5), f3db under mismatch at tune 1 (42.9 MHz), saturation at slow_hot and fast_hot, THD 0.98 % |
| 7 | 2026-12-23 | as attempt 6, started from attempt 5's design (`--start`), popsize 12 and 20 generations | 9576 (two passes), 35 min | PMOS, k = 1.5, 16327 um2, the design | 13 constraints: DC gain with 2.9 sigma at every corner (-7.04 to -5.24 dB at worst, fast_cold, tune 0), `mbr` 8.2 and 9.8 mV at tune 0 (slow_hot, typical) against 10, `mbcr` at fast_hot (-30.6 mV), THD 0.802 % against 0.8 |

Attempts 1 to 3 are discussed below; attempts 4 and 5, and 6 and 7, have
their own sections after them.

### Attempts 1 and 2: the NMOS form

The runs below (2026-12-22, 8 cores) use the integrator model after two
corrections made while they were analysed:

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

1. Attempt 1, `python3 -m batlad size specs/lpf3.toml` (2808 evaluations,
   5.4 minutes). Best point: k = 2, unit NMOS 0.91/0.19 um, cascode 7.72/0.69
   um, PMOS 0.68/1.11 um, mtr 0.58/0.5 um, C1 0.22 pF, 7688 um2. The cut-off
   rows are met. It misses the main devices' saturation at tune 0 at
   fast_hot (-16.9 mV) and fast_cold (0.7 mV, against 10 mV). The DC gain
   with 3 sigma of mismatch spans -13.9 to +1.3 dB at typical against -6.4
   to -5.6 dB.
2. Attempt 2, the same with popsize 16 and 24 generations for k = 2 and 3 (7200
   evaluations, 13.6 minutes, report kept out of the tree). Best point:
   k = 2, unit NMOS 1.07/0.13 um, cascode 7.54/0.57 um, PMOS 2.64/0.53 um,
   mtr 0.55/0.53 um, C1 0.52 pF, 10082 um2, IBIAS 3.6 and 26.7 uA a unit at
   tune 0 and 1. It misses saturation at fast_hot (5.5 mV at tune 0, 9.2 mV
   at tune 1) and fast_cold (7.2 mV), and the DC gain with mismatch (-13.4 to
   +0.4 dB).
3. A probe around the second point: larger main units (2-8 um by 0.13-0.5 um) with
   two mtr sizes (21 points evaluated in a scratch script, not kept) bring
   the gain's spread down only slightly. Every one of them drives the
   cascodes at fast_hot 25-160 mV into triode.

Saturation windows of these points (`sizer.saturation_window`, 10 mV on
every signal device):

| sizes | typical | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| attempt 1 | 1.4-34.3 uA | 0.5-20.7 | 2.7-48.2 | 0.5-57.0 | 4.5-14.7 |
| attempt 2 | 1.6-67.5 | 0.6-40.7 | 3.8-80.0 | 0.5-67.5 | 3.8-29.0 |
| hand-started NMOS integ | 10.5-17.5 | 7.5-12.4 | 12.4-29.0 | 12.4-48.2 | none |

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
run on the core should come first. That run has now been made on attempt
5's design (doc/core.md, 2026-12-23): the model then read the sigma of
gain 1.4-1.7x too high and those of attenuation and f3db 1.5-3.7x too
low. The model was mended on it (doc/models.md) before attempts 6 and 7.

### Attempt 3: the modelled reference

The same search and budget as attempt 1, with the chosen bias reference's
current at each corner from its model (doc/models.md): 1.054 at fast_cold
and 0.934 at slow_hot over typical with its random part, where the stated
spread gave 1.4 between them. The run (2026-12-23, 10.7 minutes, output
kept out of the tree) still found no design in the NMOS form. Its best
point tuned 2.04 to 11.3 uA a unit (5.5x) and missed 12 constraints: the DC
gain at every sign-off corner (at typical with 3 sigma of mismatch), the
attenuation with 3 sigma at typical, and saturation at fast_hot and
fast_cold, tune 0. Other changes to the sizer's filter model (the load of
arriving outputs) landed while it ran, so its figures are not due to the
reference alone.

### Attempts 4 and 5: both forms, k = 1.5 to 3

Attempt 4 ran the six shapes with the default budget (`python3 -m batlad
size specs/lpf3.toml --best`, report and design kept out of the tree).
With the crossings held, the best violations were 4.43, 1.52 and 2.29 for
PMOS at k = 1.5, 2 and 3, and 2.12, 4.21 and 4.53 for NMOS. The second
pass, without the crossings, found 0.113 for PMOS at k = 1.5 and 0.81-2.29
for the others, so the crossings did not alone leave no design, and the
point with the least violation with them held was taken: PMOS, k = 2. It
missed the f3db_high row at tune 1 by up to 20 MHz: with the cell's own
cascode lines its saturation window ends at 7.5 uA at slow_hot, where
52.6 MHz needs more bias. The second pass's PMOS point at k = 1.5 met the
cut-off and power rows and missed only the DC gain with mismatch at typical
and the saturation at fast_hot, where it had no operating point at tune 0.

Attempt 5 gave the PMOS form at k = 1.5 a larger budget (`python3 -m
batlad size specs/lpf3.toml --best --form pmos --k 1.5 --popsize 12
--generations 24`). Its first pass, with the crossings held, reached a
violation of 1.53; the second, without them, 0.107; the first pass's point
has the least violation with the crossings held and was the design in
`design/lpf3.json`, written by the same command with `--reuse` from the
run's search results:

| item | value |
|---|---|
| form, k | PMOS, 1.5 (three main units over two-unit output copies) |
| main unit, cascode unit | 2.32/0.32 um, 12.5/0.53 um |
| sink unit, its cascode | 2.2/0.52 um, 9.01/0.34 um |
| mtr, the sink cascode line's triode | 0.5/0.29 um, 0.68/0.69 um |
| C1, integ2, integ3 (cint sides) | 17.3, 25.2, 17.0 um |
| bias a unit at tune 0, tune 1 (typical reference) | 1.778, 14.84 uA (8.3x) |
| saturation window, cell's lines (ideal lines) | typical 1.63-34.3 uA (0.5-40.7), slow_hot 1.63-20.7 (0.5-29), fast_cold 1.63-48.2 (0.5-57), slow_cold 0.70-34.3 (0.5-40.7), fast_hot 3.21-17.5 (0.83-40.7) |
| main unit at typical, tune 0 and 1 | gm/ID 16.8 and 8.0, a unit pair's sigma 5.97 % and 2.97 % |
| sigma of the DC gain at typical, tune 0 and 1 | 0.356, 0.177 dB |
| most power | 1.077 mW (fast_cold, tune 1), against 1.14 with the 5 % margin |
| area | 14451 um2 with the stated 3000 um2 of bias block |

It missed four constraints, then listed in the design file's `missed` key:

| constraint | predicted | limit with its margin |
|---|---|---|
| DC gain, typical, tune 0, low side with 2.9 sigma | -7.19 dB | at least -6.4 |
| DC gain, typical, tune 0, high side with 2.9 sigma | -5.13 dB | at most -5.6 |
| DC gain, typical, tune 1, low side with 2.9 sigma | -6.78 dB | at least -6.4 |
| saturation, fast_hot (crossing), tune 0 | -2.6 mV (mm) | at least 10 mV |

Two constraints are active: the DC gain at (slow_hot, tune 1), 0.10 dB
inside its margin, and f3db_low at (fast_cold, tune 0), 23.71 MHz against
23.75. The matching binds: a unit pair of 2.32/0.32 um at gm/ID 17 matches
to 6 %, and the DC gain of the filter needs about 1.4 % at tune 0 (design
review V2). Larger units would match better; the search found none that
also reach the tune-1 cut-off at slow_hot with every device saturated, as
their capacitance lowers fu at a given bias. What would close it is again
a design decision:
matching better than the gate area gives (common-centroid arrays, a trim),
or a tuning that does not take the units to gm/ID 17 at tune 0.

### Attempts 6 and 7: the mended model

The core's first runs (doc/core.md) showed the filter model's sigmas off,
bias-line devices in triode and no room for the core's own spread at the
tune-0 cut-off. Before attempt 6 the sizer changed as follows:

- the mended mismatch model (doc/models.md): each unit's gm mismatch, the
  common-mode balance of each node's currents, each integrator's bias line;
- the bias lines' own devices as six more variables, 19 in all;
- every device of the cell in the saturation constraint, the lines'
  included (design review P3);
- the DC gain and the attenuation with 2.9 sigma at every sign-off corner
  and both tune ends, so the gain's centre is held with its spread (P4);
- f3db with 2.9 sigma of mismatch at the fastest corner, tune 0, and the
  slowest, tune 1, and the bias solved for it (P2);
- THD driven with 0.3 x I_B1 on each input (W3).

Attempt 6 (`python3 -m batlad size specs/lpf3.toml --best --form pmos --k
1.5 --popsize 10 --generations 16`, report and design kept out of the
tree) reached a violation of 11.94 with the crossings held and 0.461
without. Its point (13391 um2) had short triodes in the bias lines, whose
mismatch set the unit bias to 34 % at tune 0 and 26 % at tune 1, and it
missed 21 constraints, the attenuation with 2.9 sigma among them.

Attempt 7 started the same search from attempt 5's design, which then
stood in `design/lpf3.json` (`python3 -m batlad size specs/lpf3.toml
--best --form pmos --k 1.5 --popsize 12 --generations 20 --start
design/lpf3.json`). It reached 6.82 with the crossings held and 0.648
without; as neither pass met every constraint, the point with the least
violation with the crossings held was taken. It is the design now in
`design/lpf3.json`:

| item | value |
|---|---|
| form, k | PMOS, 1.5 |
| main unit, cascode unit | 7.13/0.33 um, 15.33/0.15 um |
| sink unit, its cascode | 1.55/0.22 um, 9.75/0.15 um |
| mtr, mbt (the lines' triodes) | 3.24/0.18 um, 1.34/0.6 um |
| mbr, mbcd/mbcd2/mbcr, mcr/mcr2 (the lines' own units) | 4.58/1.4 um, 14.67/0.54 um, 3.23/0.23 um |
| C1, integ2, integ3 (cint sides) | 15.9, 23.6, 15.2 um |
| IB at tune 0, tune 1 (typical reference) | 9.109, 24.49 uA (2.7x) |
| a main unit's current at typical, tune 0 and 1 | 1.363, 7.824 uA (5.7x) |
| fastest, slowest corner at one bias | typical, slow_hot |
| main unit at typical, tune 0 and 1 | gm/ID 23.8 and 15.1, kappa 0.815 and 0.653 |
| sigma of the unit bias from the bias line, typical | 12.1 % (tune 0), 7.5 % (tune 1) |
| sigma of the DC gain, attenuation, f3db at typical, tune 0 | 0.238 dB, 1.59 dB, 1.64 MHz |
| most power | 0.817 mW (slow_hot, tune 1), against 1.14 |
| area | 16327 um2 with the stated 3000 um2 of bias block |

The lines' own devices do two things. `mbr`, long against short sink units,
makes one unit carry a share of IB that follows the temperature more than
the process. At the sign-off corners the share is 11-39 %, rising at
slow_hot and falling at fast_cold, which offsets the devices' own speed, so
the cut-off spreads far less over those corners (doc/core.md) and the
tuning range asked of the bias falls from 8.3x to 5.7x. At the
crossings the share adds to the devices' spread, rising at fast_hot and
falling at slow_cold, and the core misses both cut-off rows there
(doc/core.md). The sizer holds the cut-off at the sign-off corners only and
saturation alone at the crossings (the constraints above). The larger
triodes bring the line's mismatch from 14.5 % (attempt 5's sizes, mended
model) to 12.1 % at tune 0. The price is the lines' current, IB in each of
three branches, which exceeds the units' at tune 0.

The cut-off under mismatch is held at the sizer's fastest and slowest
corners, ranked by the ideal ladder at 10 uA a unit. With attempt 7's bias
lines that ranking (typical, slow_hot) is not the one at the tune-0 bias,
where fast_cold is faster: there the model puts f3db with 2.9 sigma at
25.05 MHz, over the item's 23.75 and the row's 25 (a scratch call of the
sizer's own figures, tests/misses.md row 44). The core's 30 samples at
fast_cold reach 24.24 MHz (doc/core.md).

The active constraints are the cut-off under mismatch at (typical, tune 0),
23.73 MHz against 23.75, and at (slow_hot, tune 1), 52.57 against 52.5, and
the gain's high side at (slow_hot, tune 0). What still binds is the DC
gain with its spread, missed at every corner and tune end: its sigma is
0.24 dB at tune 0 against about 0.11 dB that the row's width leaves. The
gain's centre is held by A0 through the cascodes' lengths (above); here
the centre reads -6.14 to -6.34 dB and the spread is what misses. The
misses at the crossing corner fast_hot (`mbcr` 30.6 mV into triode) and of
`mbr`'s 10 mV margin at tune 0 (8.2 mV) stand beside it. The THD item
(0.802 % against 0.8 with its margin) is the model's; the model read THD
1.7x high on attempt 5's integ and 1.14-1.20x on this one (`make
check-predictions`). On the core's schematic the design meets every
nominal row and both cut-off rows under mismatch, and misses the DC gain
under mismatch (doc/core.md).

## The report

Beside the point and every constraint with its slack, the report gives
the bias reference at each corner and the factor taken at each extreme;
the least A0 at the crossing corners; at both tune ends the main unit's
gm/ID and kappa, the sigma of the unit bias from the bias line, the gain
and the sigmas of gain, attenuation and f3db (design review V2); the
saturation window at each corner, with the cell's replicas making the
cascode lines and with ideal lines (every stack's middle node at its
lower device's vdsat + 10 mV); the best point of each form and k side by
side (area, most power, missed constraints, the worst one); and the area
of each part. `--reuse` takes the searches' results that the last run
wrote (`build/size/NAME.search.json`) and searches nothing.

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

The sizer takes the core's box as `batlad/layout/core.py` places and
routes it (`area.core_parts`), the gaps between the integrators, the
rails and the channel included. Attempts 1 to 7 summed the integrators'
own boxes, which on attempt 7's design is 13327 um2 against the drawn
core's 17178 um2; their figures below are as those runs gave them. On
attempt 7's point the sizer's area is now 20178 um2, the core's box of the
`signoff run` of 2026-12-23 and the stated bias block
(`tests/test_sizer.py`). A point whose core the layout can't plan is
infeasible, with the plan's error as its item.
