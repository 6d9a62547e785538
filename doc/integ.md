# integ: the differential lossless integrator

The central cell of lpf3, after "A Low Voltage Tunable CMOS Current Mode
Filter", section 3.2 (differential integrator, eq. 3.51 and 3.62-3.66) with
the 3x mirror ratio of eq. 3.90. Since the third review of the plan its
signal path is in PMOS (architecture, section 2). Circuit and device names:
`batlad/circuits.py`; sizes: `design/lpf3.json`, entry `integ`, written by
the sizer (doc/sizer.md, attempt 7): the units and bias lines of the
filter's integrators with k = 3 for eq. 3.90, the first integrator's
capacitor, and the geometric mean of the filter's IB at its two tune ends,
14.94 uA, at which a unit carries 3.29 uA at typical (the bias lines'
own devices set the share). The
benches take that bias by default (`benches/integ_bias.inc`, written from
the design file), so the rows of integ are judged inside the filter's
tuning range.

The same description builds the NMOS form from the design's `signal` key.
The entry `integ_nmos` holds the NMOS integ that was signed off before the
flip, with its hand-started sizes and uncascoded PMOS sources. It is built
as a cell of its own in `build/variants/` (`python3 -m batlad variant
build design/lpf3.json integ_nmos`) for the integrator model's comparison
with ngspice, which models that form, and for the figures below that stand
beside the PMOS integ's.

## Circuit

Per half, in the PMOS form: main device `mm` (3 unit fingers of
2.32/0.32 um) with its gate at the integrating node IN (which is also the
input, the port INP or INN) and `cint` (cap_cmim 17.3 x 17.3 um, top plate
on IN) to VDD, the main device's source rail; cascode `mc` (12.5/0.53 um a
finger) at V_B; cross-coupled feedback copy `mf` (3 fingers, gate on the
other half's IN, drain through cascode `mfc` on this half's IN), which
cancels mm's loss in differential mode; output copy `mo` (one finger) with
cascode `moc` to OUT, the gm device (tau = C/gm_o). The NMOS sink `mb` (6
fingers of 2.2/0.52 um) under its cascode `mbc` (9.01/0.34 um a finger)
draws the bias of mm and mf from IN, and the output replica `mbo` under
`mboc` draws the output copy's bias from OUT, so that OUT carries signal
current only.

Bias lines, all made on the cell from the current into IBIAS (no bias
voltage pin, no ideal element; ideal sources live in the benches only):

| line | made by | sets |
|---|---|---|
| IBIAS (sink cascode line) | IBIAS into `mbcd`, a diode-connected sink cascode unit, over `mbt` (0.68/0.69 um, gate on the same line) | gates of `mbc`, `mboc`, `mbcr` |
| VB | `mbcd2`/`mbt2` copy the current out of `mcr`, a diode-connected replica of the cascode unit, over `mtr` (0.5/0.29 um, gate at V_B) | gates of `mc`, `mfc`, `moc` |
| BG (sink gate line) | `mcr2`/`mtr2` copy the current into `mbcr` over `mbr`, a low-voltage cascode reference whose gate is its cascode's drain | gates of `mb`, `mbo` |

`mtr` holds the replica's lower node where mm's drain sits in the signal
path, so V_B follows the threshold and the bias (design review R3), as
in the NMOS form. The line `mbcd`/`mbt` does the same for the sinks:
their drains sit about one triode drop above VSS. The cell draws 17 unit
currents: three bias branches and, in each half, six sink units and one
output replica.

The sink cascodes answer design review V1: the probe's PMOS integ with
plain sinks of 24/2 um read 14-17 dB of DC gain, because the sinks' output
conductance sits on the integrating node. Before the sizer ran, integ had
the probe's hand-started sizes (main units 4/0.5 um, cascodes 16/0.3 um,
sinks 4/2 um under 4/0.5 um cascodes, 20 x 20 um capacitors, 10 uA); its
figures of 2026-12-23 at 10 uA were A0 34.3-35.7 dB, fu 15.3-22.6 MHz and
every device at least 30.8 mV past its saturation voltage at the five
corners (`make crossings` before the re-size).

The NMOS form (`integ_nmos`) is the mirror image with one difference in the
bias: the current into IBIAS flows into `mcr` (a diode-connected cascode
unit) over `mtr` (2/4 um), so the IBIAS node is V_B, and `mcr2`/`mtr2` copy
it into `mbr`, the PMOS diode of the sources' gate line. Its units are
2/0.5 um (main devices, copies, cascodes) and 4/2 um (PMOS sources).

The xschem schematic and symbol of integ and an int_cm testbench are
written from the same description into `xschem/` (`batlad/xschem.py`, either
form); `tests/test_xschem.py` netlists the schematic of each form in xschem
and compares it in netgen with the netlist that `batlad/netlist.py` writes
for the same design entry.

## Layout

`batlad/layout/cells.py` plans integ from the primitives' arithmetic
geometry (`batlad/layout/geometry.py`) and draws the plan with the
project's own primitives (`mos.py`, `mim.py`, `tap.py`; rule values in
`tech.py`). From the bottom up: a substrate tie strip (VSS), channel B,
the NMOS row, channel A, the PMOS row in one NWell, channel C and an
N-well tie strip (VDD). Channel A holds the Metal3 tracks of every gate net
and port. Channels B and C hold the nets inside the stacks of their row
(a cascode's source and the drain under it). Each row places the P half,
the shared bias devices, then the N half mirrored. Each `cint` stands beside
the rows with its top plate towards them, hung from the tie of its bottom
plate's rail: from the N-well tie in the PMOS form, on the substrate tie in
the NMOS form. That tie spans the capacitors; the other spans its own row.
The area model (`batlad/area.py`) measures the same plan, so it equals the
drawn box to the nanometre (`tests/test_area.py`, twelve size sets of both
forms and every shape of `tests/cases/design/`). Mirrors are not common-centroid yet and have no dummies
(architecture step 10; `signoff/pending` holds it).

The generator draws one or two output pairs, one- or two-unit output copies
(k = 1.5 as three main units over two-unit copies), lossy or lossless
feedback, bias devices with or without cascodes, and bias lines whose
devices have sizes of their own (`line_bias`, `line_bias_cascode`,
`line_cascode`). `make check-layouts` runs the seven shapes of
`tests/cases/design/` through signoff's drc, lvs and pex; all seven
passed in the CI run of 2026-12-23 on a clean clone (`python3 -m batlad
variant check tests/cases/design/*.json`).

## Extraction

`signoff` extracts `integ` with wire resistance (`parasitics = "rc"` in
`signoff/lpf3.toml`). The run `signoff run signoff/lpf3.toml` (signoff 1.6c,
2026-12-23, on attempt 5's integ) gave 175 fF and 324 resistors of wiring, a
drawn area of 3373.1 um2 (105.54 x 31.96 um), and clean drc and lvs (32
devices, 7 ports). All figures below are from netlists extracted this way,
except the margins, which are read on the schematic.

## Rows on integ

The `signoff run` of 2026-12-23 on attempt 7's integ (drc, lvs and pex
clean, drawn area 3925.2 um2, the area model within 0.001 %) judged the
rows of integ at its design bias, 14.94 uA of IB:

| row | bound | typical, slow_hot, fast_cold |
|---|---|---|
| integrator_cm_gain (int_cm) | -15.56 +- 1 dB (eq. 3.90: 1/6) | -15.58 to -15.60 dB |
| integ_out_dc (int_cm) | +-0.5 uA | -0.0014 to -0.0038 uA |
| integ_a0 (int_ac) | at least 28.66 dB | 29.92 to 34.85 dB |

On attempt 5's integ (5.137 uA) the same rows read -15.57 to -15.59 dB,
-0.0044 to -0.0060 uA and 31.20 to 34.49 dB. The run of attempt 7's
integ caught both faults again (faults, 2 of 2); the fault figures below
and the crossing runs that follow are of attempt 5's integ and were not
made again on attempt 7's.

The reference's own simulation prints -16.07 dB for the 3x integrator
(section 3.2.4, its common-mode frequency response figure) and -16.17 dB in
the text beside eq. 3.90; these are quoted for comparison only and are never
a pass mark. With the output replicas `mbo` and their cascodes left out
(fault output_replica_missing, the same run) the outputs carry 5.22 to 5.27
uA and integ_out_dc fails; with one capacitor's top plate open (fault
cmim_plate_open) lvs fails.

## At the design bias and the tune ends

`make crossings` runs int_ac, int_cm and int_op at every corner of the spec
file, int_op on the schematic; a crossing corner is run as the sign-off
corner of the same process and capacitor corner at the crossing's
temperature. `python3 -m batlad crossings specs/lpf3.toml signoff/lpf3.toml
int_ac int_cm int_op --schematic int_op --ibias I` (2026-12-23) ran them at
the filter's tune-0 bias (1.7781 uA a unit), at the design bias (5.137 uA)
and at the tune-1 bias (14.8411 uA), the reference's nominal current at
each corner.

| corner | A0 (dB) at 1.78, 5.14, 14.84 uA | fu (MHz) | V(IN) (V) | power (uW) |
|---|---|---|---|---|
| typical | 35.33, 32.70, 29.80 | 8.13, 16.07, 29.50 | 0.768, 0.696, 0.598 | 37.8, 106.6, 299.1 |
| slow_hot | 33.59, 31.20, 28.70 | 6.72, 13.40, 24.33 | 0.757, 0.678, 0.572 | 37.7, 106.1, 288.9 |
| fast_cold | 37.47, 34.49, 31.26 | 10.22, 19.88, 36.27 | 0.783, 0.720, 0.635 | 37.8, 107.1, 301.9 |
| slow_cold, crossing | 37.08, 33.97, 30.99 | 8.71, 16.84, 30.64 | 0.689, 0.626, 0.540 | 36.9, 105.1, 297.2 |
| fast_hot, crossing | 33.89, 31.68, 28.18 | 7.96, 15.99, 29.21 | 0.855, 0.776, 0.670 | 38.8, 108.6, 303.2 |

Saturation margins (`benches/int_op.sp`, |VDS| - VDSsat, mV) of the INP
half; the main devices and their copies share one margin, and so do the
three cascodes:

| corner | mm, mf, mo at 1.78, 5.14, 14.84 uA | mc, mfc, moc | mb, mbo | mbc, mboc |
|---|---|---|---|---|
| typical | 16.5, 47.7, 100.2 | 165.8, 159.4, 120.7 | 21.3, 46.2, 86.3 | 511.2, 397.3, 214.4 |
| slow_hot | 15.4, 49.0, 104.8 | 140.3, 136.8, 99.4 | 28.5, 58.4, 109.4 | 457.7, 328.0, 122.5 |
| fast_cold | 18.6, 47.0, 93.3 | 193.2, 183.2, 145.7 | 14.1, 34.7, 67.3 | 577.1, 478.5, 319.9 |
| slow_cold, crossing | 31.3, 60.3, 108.9 | 278.9, 267.6, 227.6 | 24.0, 45.6, 79.9 | 479.4, 378.7, 214.8 |
| fast_hot, crossing | -1.3, 31.0, 84.5 | 55.0, 53.8, 19.6 | 19.2, 48.5, 95.9 | 558.8, 431.9, 229.8 |

int_cm reads -15.57 to -15.59 dB at every corner and bias, and the outputs'
common-mode DC current stays under 0.036 uA. Wire resistance leaves a
differential DC current of 0.11-0.20 uA in the outputs at 5.14 uA (2-4 % of
the output copy's bias; no row judges it, tests/misses.md row 13).

At the three sign-off corners every device keeps at least 14.1 mV at both
tune ends. A0 falls with the bias and reaches 28.70 dB at (slow_hot, tune
1), 0.04 dB over the floor of 28.66 dB; at fast_hot it is 28.18 dB there.
At fast_hot and tune 0 the main devices are 1.3 mV into triode, where the
sizer predicted -2.6 mV at the low end of the reference's range, so T1
stays open (tests/misses.md row 12).

### The NMOS form

The NMOS cell built from `integ_nmos` (hand-started, 10 uA), run the same
way on its own configuration (`python3 -m batlad crossings specs/lpf3.toml
build/variants/lpf3.integ_nmos/signoff.toml int_ac int_cm int_op
--schematic int_op`, 2026-12-23, before the benches took the design's bias;
the same command now needs `--ibias 10u`):

| corner | A0 (dB) | fu (MHz) | V(IN) (V) | power (uW) | mm | mc | mb |
|---|---|---|---|---|---|---|---|
| typical | 28.04 | 26.20 | 0.413 | 190.3 | +15.9 | +70.4 | +498.6 |
| slow_hot | 26.49 | 20.55 | 0.437 | 187.7 | +30.9 | +31.5 | +439.9 |
| fast_cold | 28.69 | 34.10 | 0.394 | 193.5 | +1.8 | +117.2 | +558.3 |
| slow_cold, crossing | 28.45 | 27.57 | 0.494 | 187.8 | +1.2 | +222.8 | +458.7 |
| fast_hot, crossing | 18.18 | 24.50 | 0.333 | 192.6 | +23.0 | -70.6 | +546.4 |

At fast_hot the NMOS integ's cascodes go 70.6 mV into triode and A0 drops to
18.2 dB, while int_cm still reads -15.73 dB: T1 as first found.

## The sizer's figures beside signoff's

The model that the sizer uses, run on the lone integ at its design bias
(`python3 -m batlad predict integ --corner C`, 2026-12-23), beside the
`signoff run` and `make crossings` figures above (extracted):

| corner | fu model, signoff (MHz) | A0 model, signoff (dB) | power model, signoff (uW) |
|---|---|---|---|
| typical | 15.92, 16.07 | 32.78, 32.70 | 106.9, 106.6 |
| slow_hot | 13.27, 13.40 | 31.31, 31.20 | 106.2, 106.1 |
| fast_cold | 19.75, 19.88 | 34.78, 34.49 | 108.2, 107.1 |

## A0 and the sinks' cascode (design review V1)

`make polarity-study` runs int_ac at typical, 10 uA, on the extracted
layout of each form with and without the bias devices' cascodes (the design
files `tests/cases/design/pmos_k3.json`, `pmos_k3_uncascoded.json`,
`nmos_k3.json`, `nmos_k3_cascoded.json`). Run of 2026-12-23:

| form | bias devices | a0_db | fu_mhz | phase at fu | vin_v |
|---|---|---|---|---|---|
| PMOS | NMOS sinks, cascoded | 35.33 | 18.33 | 89.7 | 0.663 |
| PMOS | NMOS sinks, plain (4/2 um) | 15.84 | 19.04 | 97.9 | 0.657 |
| NMOS | PMOS sources, plain (4/2 um) | 28.04 | 26.20 | 91.6 | 0.413 |
| NMOS | PMOS sources, cascoded | 31.62 | 25.87 | 90.9 | 0.413 |

The plain sinks put the PMOS form 12.2 dB under the NMOS form, as the
probe of the third review found (14-17 dB). With the cascode it gains
19.5 dB and stands 6.7 dB above the floor of 28.66 dB; the NMOS form's
sources gain 3.6 dB from theirs, since its residual loss comes mostly from
its main stacks.

## At the crossing corners (T1)

`signoff sim` runs only the limits file's corners, so `make crossings` runs
a crossing corner as the sign-off corner of the same process and capacitor
corner at the crossing's temperature (`--at temp=T`); the report goes to
`build/crossings/report.md`. T1 was the NMOS integ's loss of gain at
fast_hot (above). The sized PMOS integ keeps every device saturated at
slow_cold at both tune ends, and at fast_hot at tune 1, but its main
devices are 1.3 mV into triode at fast_hot, tune 0, against the 10 mV the
sizer holds. A0 there is still 33.9 dB. T1 stays listed (tests/misses.md
row 12) until every signal device keeps 10 mV at both crossing corners and
both tune ends.

## The integrator model

`batlad/models.py` predicts integ's figures from the device tables of a
corner (`python3 -m batlad predict integ --corner C [--ibias-ua I]
[--entry integ|integ_nmos]`, under the benches' names), in either form,
with or without the bias devices' cascodes. Both forms are solved in one
frame: a node's distance u from the signal devices' source rail (V in the
NMOS form, VDD - V in the PMOS form), in which the signal devices behave as
an NMOS does and the bias devices see VDD - u.

- Bias lines: V_B from the replica (`mcr` over `mtr`), and the bias
  devices' lines as the form makes them (the table of the circuit section
  for the PMOS form; `mcr2`/`mtr2` into the diode `mbr` in the NMOS form).
  Each branch is solved where its two stacks carry one current.
- Operating point: the input node where the bias units (cascoded or not)
  balance the main and feedback stacks. Each stack is a unit main device
  under its cascode, solved for its middle node. The outputs are held at
  V(IN) as in the benches.
- Small signal: each stack's transconductance into its cascode's drain and
  its output conductance. The node's loss counts every device on it: the
  main and feedback stacks and the bias stacks (a sink under its cascode,
  or a plain bias device). The differential loss is (k - k_f) Gm plus
  those, the common-mode loss (k + k_f) Gm plus the same. C is the kit's
  cap_cmim (area and edge terms, cap corner, temperature coefficient) plus
  the gate and drain capacitances on the node. H = -Gm_o / (G + sC) / (1 +
  s/wp), wp the output cascode's source node.
- In the filter an arriving output pair loads the receiving node with its
  output copy's stack and the replica that carries its DC
  (`models.arriving_load`); the sizer's filter counts the pairs that arrive
  at each node (one at the ends, two in the middle of the third-order
  ladder). The lone integ's benches hold the outputs, so int_ac does not
  see that load.
- Saturation margins: |VDS| - VDSsat (PSP's vdss from the tables) of each
  signal and bias device at the operating point.
- Power: IBIAS, the bias lines' branches, and the bias units of both
  halves.
- THD: harmonic balance of the two input nodes over one period, with the
  stacks tabulated against gate and drain voltage. The drive is the bench's
  (swing x IBIAS / |H| per side).
- tau at any bias is C / gm_o with gm_o from the tables at that current,
  never gm taken in proportion to the bias (design review V4).

## Model against ngspice

`make check-predictions` (in `make check`) runs `python3 -m batlad
predictcheck check` on both forms. Each compares the model with int_ac,
int_cm and int_op at the three sign-off corners and three biases each, THD
with int_thd at typical, fu and its ratio to a base point at half and
twice its bias, and on the PMOS integ the node's loss at typical. For the
NMOS form the biases are fixed: 9, 10 and 18 uA at typical, 8, 10 and
12 uA at slow_hot, 10, 12 and 28 uA at fast_cold, chosen inside its
saturation window, with THD at 10 uA and tau at 5 and 20 uA. The PMOS
integ's come from the sized design (below). Limits: fu and power 10 %, V(IN) 20 mV, A0 and
common-mode gain 1 dB, each margin 10 mV, the saturation verdict wherever
the measured margin exceeds 10 mV, THD within a factor of 1.5, the fu
ratio 5 %, each conductance 10 %. Items carry their entry's name.

### The PMOS integ

Every bench runs on the schematic (`python3 -m batlad predictcheck check
specs/lpf3.toml signoff/lpf3.toml --entry integ --schematic`), since the
model leaves the wiring out. For a sized design its bias points are the
filter's two tune ends and their geometric mean (1.778, 5.137 and
14.841 uA at every sign-off corner), and THD, the node's loss and tau are
taken at the integ's own 5.137 uA. The run of 2026-12-23 on the sized integ
(2 minutes) passed 238 of 239 items, with 1 listed miss. The largest errors
were:

| figure | largest error | where |
|---|---|---|
| fu | -5.5 % | fast_cold, 1.778 uA |
| power | +0.89 % | fast_cold, 5.137 uA |
| V(IN) | -1.1 mV | fast_cold, 5.137 uA |
| A0 | -0.76 dB | fast_cold, 1.778 uA |
| common-mode gain | -0.001 dB | typical, 1.778 uA |
| saturation margin | -2.7 mV (mm) | typical, 1.778 uA |
| saturation verdict | none differs in 90 judged | |
| fu ratio to 5.137 uA | +0.56 % | typical, 10.274 uA |
| THD ratio | 1.69 (listed miss) | typical, 5.137 uA, 1 MHz |

The model reads fu 4-5.5 % low at the tune-0 end, where the units run at
gm/ID about 17; the sizer's 5 % margin on f3db_low at (fast_cold, tune 0)
is about used up by it (tests/misses.md row 32).

THD at typical, 5.137 uA: the model gives 0.38 % at 25 MHz and 0.66 % at
1 MHz, int_thd 0.33 % and 0.39 % on the schematic (`signoff sim
signoff/lpf3.toml int_thd --corner typical --schematic --at f_sig=...`,
2026-12-23). The ratio at 1 MHz, 1.69, is past the factor of 1.5 and
listed (tests/misses.md row 33); it is on the safe side for the THD row.
The hand-started integ at 10 uA had read 0.40 % against 0.42 % there.

### tau at another bias (design review V4)

int_ac on the PMOS integ's schematic at typical (`signoff sim
signoff/lpf3.toml int_ac --corner typical --schematic --at ibias=...`,
2026-12-23) reads fu 10.71, 16.56 and 24.82 MHz at 2.57, 5.14 and
10.27 uA: ratios 0.647 and 1.499 to the design bias. The model, which
takes gm_o from the tables at each current, gives 10.30, 15.92 and
24.00 MHz, ratios 0.647 and 1.508, within 0.6 %. gm in proportion to the
bias would give 0.5 and 2, 23 % and 33 % off; `tests/test_predictcheck.py`
holds that such a prediction fails the check.

### The node's loss (design review V1)

`benches/int_loss.sp` reads each device's gds, gm and gmb on INP at the
operating point (schematic) and sums the conductance into each stack's
drain. At typical, 5.137 uA (the same check run):

| part | int_loss (uS) | model (uS) | error |
|---|---|---|---|
| main and feedback stacks, 6 units | 0.217 | 0.223 | +2.7 % |
| cascoded sinks, 6 units | 1.155 | 1.179 | +2.1 % |
| node, DC | 1.372 | 1.402 | +2.2 % |
| gds of mm, 3 units | 9.57 | 9.98 | +4.2 % |
| gds of mc | 4.03 | 3.98 | -1.2 % |
| gds of mb, 6 units | 31.57 | 32.44 | +2.8 % |
| gds of mbc | 35.10 | 34.68 | -1.2 % |
| an output pair (AC on OUTP) | 0.2287 | 0.2337 | +2.2 % |

With their cascode the sinks still carry five sixths of the node's loss.
An arriving output pair adds 0.23 uS, a sixth of the node's own; the
middle integrator of the filter receives two. The hand-started integ at
10 uA had read 0.478 and 0.995 uS for the stacks and the sinks.

### The NMOS form

`make check-predictions` also builds the NMOS cell from `integ_nmos` and
compares the model with int_ac and int_cm on its extracted netlist and
with int_op (`benches/int_op_nmos.sp`) on its schematic, as before the
flip.

The run of 2026-12-23 on the NMOS cell built from `integ_nmos`
(`python3 -m batlad predictcheck check specs/lpf3.toml
build/variants/lpf3.integ_nmos/signoff.toml --entry integ_nmos`, 4
minutes) passed 186 of 188 items, with 2 listed misses. Its 184 items of
the run of 2026-12-22 gave the same figures on the same circuit and
layout; the four new ones are fu at 5 and 20 uA and its ratio to 10 uA
(extracted), within 2.9 % and 1.0 %. The largest errors were:

| figure | largest error | where |
|---|---|---|
| fu | +3.1 % | fast_cold, 12 uA |
| power | -0.37 % | fast_cold, 28 uA |
| V(IN) | -11.7 mV | fast_cold, 28 uA |
| A0 | +0.41 dB | fast_cold, 12 uA |
| common-mode gain | -0.03 dB | fast_cold, 10 uA |
| saturation margin | -1.4 mV (mb) | fast_cold, 10 uA |
| saturation verdict | none differs in 63 judged | |

The model reads fu 2-3 % high on the extracted netlist, because it leaves
out the wiring capacitance of the input node. It reads V(IN) low by up to
11.7 mV at 28 uA, where the wiring's resistance raises the extracted node.

THD at 25 MHz (near fu), typical, 10 uA: the model gives 0.41 %, int_thd
0.48 % on the schematic and 0.60 % on the extracted netlist. The ratios
0.85 and 0.68 are within the factor of 1.5. On the extracted netlist,
0.36 % of second harmonic comes from the layout's unequal halves
(tests/misses.md row 13), which the model cannot see.

At 1 MHz the model gives 0.46 %, against 1.08 % on the schematic and
1.92 % extracted. These two items are listed misses (tests/misses.md
row 14). At 1 MHz the input node's admittance is only 6.6 uS (4.4 uS of
capacitor, 5.1 uS of residual loss), and the distortion comes from the
residual differential loss. That loss is a difference of nearly equal
stack currents, finer than the tables resolve. In the filter every node is
loaded by couplings of order gm_o, as the lone integrator's node is by its
capacitor near fu, so the model's THD is compared there.

## Common-mode gain against eq. 3.90

| source | common-mode gain (dB) |
|---|---|
| eq. 3.90, 1/(2k) for k = 3 | -15.56 |
| the model of the NMOS form, typical, slow_hot, fast_cold | -15.62, -15.63, -15.62 |
| int_cm on the extracted NMOS integ, same corners | -15.60, -15.62, -15.59 |
| int_cm on the extracted PMOS integ, same corners | -15.55, -15.56, -15.55 |
| the reference's simulation (section 3.2.4, its figure) | -16.07 |
| the reference's text beside eq. 3.90 | -16.17 |

The model's -15.62 dB has two parts. Gm_o/(2k Gm_m) is exactly 1/6
(-15.563 dB), since the output copy and the main device are equal units at
one bias and one drain voltage. The output conductances on the input node
(PMOS sources and stacks) add 0.05-0.07 dB. The capacitor adds nothing at
10 kHz. The benches agree within 0.03 dB. The PMOS integ, whose input node
carries the cascoded sinks' lower output conductance, reads within 0.015 dB
of 1/6.

The reference's figures sit 0.5-0.6 dB under 1/6, and its k = 1 case
(-6.16 dB against -6.02 dB) 0.14 dB under. Neither part above comes near
that. A 6 % lower gm_o/gm_m would give it, as a mirror scaled by width
rather than by counted units can. In this kit's tables a single 6 um
finger carries 27 % more current per um than a 2 um finger at the same
bias (typical, L 0.5 um, VGS 0.41 V, VDS 0.2 V), which is why integ counts
equal units. The reference does not say how its 3x devices were drawn, and
its process is another, so the cause there is not settled.

## fu against bias (PMOS form)

`make integ-study` (`python3 -m batlad predictcheck sweep ... --entry integ
--schematic`, 2026-12-23) sweeps IBIAS from 3 to 30 uA at the sign-off
corners, model against int_ac and int_op on the PMOS integ's schematic. It
writes `doc/integ_pmos_fu_ibias.svg` (generated, lines: model, dots:
ngspice) and `build/predict/sweep_integ.csv`.

![fu against IBIAS, PMOS integ](integ_pmos_fu_ibias.svg)

| corner | every device saturated from | to | fu at 3 uA, at the window's top (ngspice) |
|---|---|---|---|
| typical | 3 uA (the sweep's start) | 30 uA (its end) | 11.84, 39.08 MHz |
| slow_hot | 3 uA | 20 uA | 9.83, 27.71 MHz |
| fast_cold | 3 uA | 30 uA | 14.76, 52.15 MHz |

The model finds the same windows and reads fu 2-5 % low over the sweep; A0
agrees within 0.3 dB and the least margin within 2.6 mV. At slow_hot,
25 uA, the sinks' cascodes are 2.4 mV into triode (model -3.0 mV) and A0
falls to 26.9 dB. The filter's tune-1 bias, 14.84 uA a unit, sits inside
every window; its tune-0 bias, 1.78 uA, lies under the sweep's start (see
the tune ends above).

The hand-started integ, swept the same way before the re-size, was
saturated from 3 uA to 15, 12 and 25 uA at typical, slow_hot and
fast_cold, limited above by the same sink cascodes.

## fu against bias (NMOS form)

`make integ-study` (`python3 -m batlad predictcheck sweep`, 2026-12-22, on
the NMOS integ)
sweeps IBIAS from 3 to 30 uA (0.3x to 3x) at the sign-off corners, model
against int_ac on the extracted netlist and int_op on the schematic.
It writes `doc/integ_fu_ibias.svg` (generated, lines: model, dots: ngspice)
and `build/predict/sweep.csv`.

![fu against IBIAS](integ_fu_ibias.svg)

The saturation window (every signal device saturated, at the sweep's
points) is the same in the model and in ngspice:

| corner | saturated from | to | limited below by | above by |
|---|---|---|---|---|
| typical | 8 uA | 20 uA | mm, mf, mo | mc, mfc, moc |
| slow_hot | 8 uA | 12 uA | mm, mf, mo | mc, mfc, moc |
| fast_cold | 10 uA | 30 uA | mm, mf, mo | sweep's end |

The common window of the NMOS integ is therefore 10-12 uA, which
no tuning range can use. At slow_hot and 30 uA, where the devices are out
of saturation, the model reads fu 32.94 MHz against 31.11 MHz in ngspice
(+5.9 %), the largest difference of the sweep. The sweep was run again
after the tables gained VSB 0.9 V (`make integ-study`, 2026-12-22); the
windows and the other points are unchanged.

At 10 uA fu is 34.64 MHz at fast_cold against 20.99 MHz at slow_hot in the
model (ratio 1.650), and 34.10 against 20.55 MHz in ngspice (1.659). Between
5 and 20 uA fu follows IBIAS to the power 0.58-0.65 in the same sweep.

This sets how far the bias must tune. The cut-off must reach 50 MHz at
(slow_hot, tune 1) and stay under 25 MHz at (fast_cold, tune 0), a factor
of 2, and the corners add 1.66 at one bias. The reference's 1.4x spread,
taken on the worse side at both ends, adds 1.4 to the power 0.65 = 1.24 in
fu. So the integrators' fu must tune by about 2 x 1.66 x 1.24 = 4.1, which
takes about 4.1 to the power 1/0.65, or 9x, in bias current. The NMOS
integ is saturated over 10-12 uA at all three corners together; the sizer
must open that window to the whole tuning range at every corner.

## A0 needed by the filter

The filter model (doc/models.md) with every integrator at one finite A0,
all else ideal, gives a DC gain of 1 / ((1 + e)(1 + e(1 + e)) + 1 + e) with
e = 1/A0 for order 3. The dc_gain row (-6.5 dB at least) needs A0 of
28.66 dB or more (`models.a0_floor_db`, held by
`tests/test_models.py::test_a0_floor_for_the_gain_row`). Attenuation does
not bind A0: at 20 dB the model still gives 26.7 dB at 3x against the
24 dB row. With a mismatch margin of 2.9 sigma of the gain (0.31 dB at a
unit mismatch of 1 %, pair figure), A0 must reach 37.7 dB.

The NMOS integ reads 26.49-28.69 dB at the sign-off corners (int_ac,
`make crossings`), under the floor at every corner. In the model at
typical its residual loss is 4.8 uS: 3.2 uS from the six cascoded NMOS
stacks on each input node (units of L 0.5 um, gm/gds about 15) and 1.6 uS
from the six PMOS sources.

The sized PMOS integ reads 31.20-34.49 dB at its design bias at the
sign-off corners, and 28.70-31.26 dB at the tune-1 bias (28.18 dB at
fast_hot). The project's row integ_a0 in `signoff/lpf3.toml` holds it at
the floor of 28.66 dB at the three sign-off corners at the design bias, so
int_ac runs in every `signoff run`; at (slow_hot, tune 1) it clears the
floor by 0.04 dB, which no row judges. It does not reach the 37.7 dB that
the mismatch margin asks; that figure belongs to the filter's mismatch
rows; the core's 30-sample run reads a sigma of gain of 0.262 dB at tune 0
and 0.103 dB at tune 1 (doc/core.md). In the filter each node also
carries the arriving outputs, which the sizer counts (about 0.23 uS each at
typical, 5.14 uA, against 1.40 uS of the node's own).
