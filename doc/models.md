# Models of the filter

The sizer predicts the filter from two layers of models. `batlad/models.py`
holds the integrator (doc/integ.md) and `batlad/reference.py` the bias
reference; `batlad/filtermodel.py` holds the filter, built on the ladder's
leapfrog graph (`batlad/ladder.py`) with every device figure passed in as a
number.

## Filter response

Each integrator is 1 / (s tau + 1/A0) / (1 + s / wp). The lossy ends keep
their unit loss in the graph, so a finite A0 adds 1/A0 on top of it. The
figures are read as the ac bench reads them: gain at 10 kHz, f3db at the
highest crossing 3.01 dB under it, attenuation at 3 x f3db. The -3 dB
search steps at 50 points a decade before it refines. An unstable filter
(a pole in the right half-plane, checked on the graph's polynomial) is
refused rather than read.

## Common-mode loop

In common mode the crossed wires do not negate, so every coupling of the
graph is +1 and each integrator's loss is its main and feedback units,
2k in the middle and 2k - 1 at the lossy ends. The loop has an operating
point only while every leading minor of its DC matrix is positive; at
k = 1 the determinant is zero. The filter's common-mode DC gain is
1 / ((2k - 1)(2k(2k - 1) - 2)) for order 3:

| k | model (dB) | design review R2 (dB) |
|---|---|---|
| 1.5 | -18.06 | -18 |
| 2 | -29.54 | -29.5 |
| 3 | -42.92 | -42.9 |

`tests/test_filtermodel.py` holds the three values and the refusal of
k = 1. The model agrees with the review; the cm bench on the core will
measure it.

## Mismatch, offset and noise

- sigma of the DC gain and of the attenuation at 3x: first-order
  sensitivities of the graph to each unit's error (output copies against
  their main devices, feedback copies against the main device), summed in
  power. The unit figure is the pair sigma of the mismatch constants
  (`batlad/mismatch.py`), so one unit is off by sigma / sqrt(2). A
  fixed-seed Monte Carlo of the same graph (4000 draws, seed 1) agrees
  within 10 % in the tests. At 1 % unit mismatch and k = 3 the model gives
  0.106 dB for the gain and 0.136 dB for the attenuation.
- Output offset: each output pair (copy against its PMOS replica) and each
  input node's PMOS sources against its main and feedback units inject a DC
  error, carried to the output by the graph's DC transfers. At 1 % and
  10 uA it gives 0.35 uA sigma.
- Input noise: the PSD injected at each input node and at the output,
  referred to the input through the graph at 10 MHz. The integrator gives
  its node and output PSDs from the tables (`models.integ_noise_a2hz`).

None of these is compared with ngspice yet: they need the filter core, and
the pending row `scope:step:prediction_vs_ngspice` names them.

## Matching of a saturated pair

The mismatch constants are fitted on pairs in the linear region (|VGS|
0.8 V, |VDS| 0.1 V, doc/tables.md), while the mirrors work in saturation.
We compare the fit's current mismatch of a saturated pair,
sigma_I = sqrt((gm/ID x sigma_VT)^2 + sigma_beta^2) with gm/ID the pairs'
own measured mean, with a run of the kit's mismatch library on the units of
`integ` in `design/lpf3.json`: 200 pairs a point, seed 1003 (the fit uses
1001 and 1002), tt 27 C, one ngspice run on one thread in
`build/tables/check/pair_sat/`. The 400 devices of a point share the gate,
the source and one drain line held at the stated VDS. The measured figure is
the sample standard deviation of dID/ID over the pairs.

- PMOS main unit: |VDS| 0.3 V, at the |VGS| that the typical table gives
  for gm/ID 8 and 20, the tune-1 and tune-0 ends of the signal units
  (design review V2).
- NMOS sink unit at its operating point in the PMOS integ at its design
  bias, typical, computed from the tables: the triode and the diode of the
  cascode line set V(IBIAS) and the diode's source. The sink's cascode is
  the diode's unit at the same gate and current, so we hold the sink's
  drain at the diode's source and its gate where it carries the unit
  current there. On the hand-started integ (10 uA) that gave 0.388 V at the
  gate and 0.344 V at the drain, where `benches/int_op.sp` on the schematic
  at typical, run in ngspice with the sink's node voltages printed as well,
  read 0.388 V and 0.341 V.

Before the run every point must be 10 mV past the tables' vdsat, and in the
run every device 10 mV past PSP's vdss, or the check fails. The error is
(fit - measured) / measured, held within 20 % as items
`pair_sat.*.sigma_id_err_pct` of `make check-tables`. The units follow the
design file, so the items follow the sizer's design. Figures of the sized
integ from `python3 -m batlad tables check specs/lpf3.toml` (the CI run of
2026-12-23 on a clean clone):

| unit | W/L (um) | \|VGS\| (V) | \|VDS\| (V) | ID (uA) | gm/ID measured (1/V) | sigma dID/ID measured (%) | fit (%) | error | least margin past vdss (mV) |
|---|---|---|---|---|---|---|---|---|---|
| PMOS main, gm/ID 8 | 2.32/0.32 | 0.5998 | 0.3 | 14.38 | 7.99 | 3.087 | 2.977 | -3.6 % | 82.9 |
| PMOS main, gm/ID 20 | 2.32/0.32 | 0.4031 | 0.3 | 1.185 | 19.98 | 7.378 | 7.054 | -4.4 % | 176.8 |
| NMOS sink, 5.137 uA | 2.2/0.52 | 0.3554 | 0.1762 | 5.164 | 16.24 | 7.630 | 8.151 | +6.8 % | 40.6 |

The same check on the hand-started units (the same day, before the
re-size) read:

| unit | W/L (um) | gm/ID measured (1/V) | sigma dID/ID measured (%) | fit (%) | error |
|---|---|---|---|---|---|
| PMOS main, gm/ID 8 | 4/0.5 | 7.99 | 1.893 | 1.822 | -3.7 % |
| PMOS main, gm/ID 20 | 4/0.5 | 19.98 | 4.505 | 4.304 | -4.5 % |
| NMOS sink, 10 uA | 4/2 | 10.37 | 1.845 | 1.968 | +6.6 % |

All pass. With 200 pairs the measured sigma itself scatters by about
5 % (1 / sqrt(2 x 199)). On the hand-started units the same deck with
seeds 1004 to 1007, run once each outside the check, read -3.6 to +2.5 %
at gm/ID 8, -12.2 to -1.7 % at gm/ID 20 and -13.4 to +12.7 % for the sink.
At gm/ID 20 all five seeds read the fit under the measurement, by 5.6 % on
average, so the fit may read the tune-0 units about 5 % optimistic. The
comparison is at typical and at these three points only.

## Power and bias

Power counts IBIAS, the gate line and 2 (k + k_f) PMOS units of each
integrator's input nodes, two replicas for each output pair, the bias
reference's two branches from its model (next section) and a stated 2 uA for
the start-up branch until it is built (`STARTUP_BUDGET_A`). A stated 50 uA
for the reference and the start-up together stood there before. On the lone
integ the model reads within 0.4 % of int_cm's supply power at nine bias
points (doc/integ.md).

The tuning scales every bias current by a ratio taken from the reference
current, so at each corner the bias per unit is the typical one times the
reference's current there over its typical current. The sizer takes that
ratio from the reference model with the random part at 3 sigma
(`REFERENCE_SIGMAS`), on the side worse for the row judged at each of the
four extremes:

| extreme | row | reference current over typical |
|---|---|---|
| fastest corner (fast_cold for lpf3), tune 0 | f3db_low | ratio x (1 + 3 sigma) |
| fastest corner, tune 1 | power | ratio x (1 + 3 sigma) |
| slowest corner (slow_hot), tune 0 | saturation of the main devices | ratio x (1 - 3 sigma) |
| slowest corner, tune 1 | f3db_high | ratio x (1 - 3 sigma) |

Elsewhere the rows take the ratio alone. The saturation constraint holds
tune 0 at the low end and tune 1 at the high end of each corner's own
range, at every corner of the spec file. The reference's supply current
follows its current in the same proportion. The sizer ranks the sign-off
corners by the ideal ladder's f3db at one bias to find the fastest and
slowest (doc/sizer.md), and its report lists the reference at each corner
and the factor taken at each extreme.

With the chosen reference the four factors are 1.0543 at fast_cold (both
tune ends) and 0.9340 at slow_hot (both tune ends), a ratio of 1.129
between the two extremes where the stated spread gave 1.4. The run of
`python3 -m batlad size specs/lpf3.toml`, with `--out` and `--report-dir`
outside the tree (2026-12-23, 2808 evaluations, 10.7 minutes on 8
workers), printed these factors. It still finds no design in the NMOS
form. Its best point tunes 2.038 to 11.29 uA a unit (5.54x) and misses 12
constraints, the DC gain at every sign-off corner (at typical with 3 sigma
of mismatch), the attenuation with 3 sigma at typical, and saturation at
fast_hot and fast_cold, tune 0.

## Bias reference

The bias reference is a beta multiplier of MOS devices only
(`circuits.reference`, entry `reference` of `design/lpf3.json`). A
diode-connected device of the pair sets the gate of a degenerated device K
times wider, whose source sits on a triode device of the pair's polarity
with its gate at the other rail. A mirror of the other polarity copies the
degenerated branch's current into the diode. X is the NMOS diode's node,
where the start-up of "A Low Voltage Tunable CMOS Current Mode Filter"
(appendix D) will inject current while the reference is off, and Y is the
PMOS diode's node. The start-up, the tuning DAC and the layout come with the
bias block. The netlist is written to `build/reference/reference.spice`
only, since the cell is not signed off.

| port | what |
|---|---|
| VDD, VSS | supply |
| X | NMOS diode's gate and drain (the mirror's diode in the chosen form) |
| Y | PMOS diode's gate and drain (the pair's diode in the chosen form) |

The chosen form has a PMOS pair in weak inversion:

| device | type | part | finger W (um) | fingers | L (um) |
|---|---|---|---|---|---|
| mpd | sg13_lv_pmos | pair's diode, Y | 8 | 2 | 0.5 |
| mpk | sg13_lv_pmos | degenerated device, K = 16, source S | 8 | 32 | 0.5 |
| mpr | sg13_lv_pmos | triode from VDD to S, gate at VSS | 1 | 1 | 4 |
| mnd | sg13_lv_nmos | mirror's diode, X | 1 | 1 | 10 |
| mnc | sg13_lv_nmos | mirror's copy into Y | 1 | 1 | 10 |

Its gate area is 160 um2. The NMOS mirror is long because its two drains
sit 0.35 V apart (X at 0.5046 V, Y at 0.8579 V at typical). The copy
carries 1.6113 uA into mpd against 1.5579 uA in the degenerated branch,
3.4 % more (ngspice, in the check run below).

### Candidates

We compared four beta multipliers, two for each polarity of the pair. The
NMOS pair has a triode NMOS with its gate at VDD, the PMOS pair a triode
PMOS with its gate at VSS, and each is sized once with the pair in strong
inversion and once in weak inversion. The first row is the beta multiplier
of the design review, with its 1/4 um triode NMOS. Its pair (2/2 um, K = 4)
and PMOS mirror (2/2 um) were chosen here and give the review's 9.0 uA.
The sizes of the other rows are in `batlad/reference.py` (CANDIDATES).

Reference current from the model, and its ratio to typical at each corner
(`python3 -m batlad reference compare specs/lpf3.toml`, 2026-12-23):

| candidate | typical (uA) | slow_hot | fast_cold | slow_cold | fast_hot | fast_cold / slow_hot | sigma at typical | gate area (um2) |
|---|---|---|---|---|---|---|---|---|
| NMOS pair, strong inversion (design review) | 9.0004 | 0.7642 | 1.3811 | 1.1585 | 0.9214 | 1.8072 | 2.39 % | 32 |
| NMOS pair, weak inversion | 3.2264 | 0.8166 | 1.2322 | 1.0299 | 0.9682 | 1.5090 | 1.45 % | 181 |
| PMOS pair, strong inversion | 8.6596 | 0.8448 | 1.2393 | 1.0820 | 1.0099 | 1.4671 | 2.86 % | 34 |
| PMOS pair, weak inversion (chosen) | 1.5592 | 0.9613 | 1.0136 | 0.9540 | 1.0730 | 1.0543 | 1.09 % | 160 |

The same run simulates every candidate in ngspice at the five corners. The
model reads within 0.18 % of ngspice on every candidate and corner, the
largest error being +0.174 % (NMOS pair in weak inversion, slow_cold). The
review gave +40 % and -24 % for its beta multiplier, and our run of that
form reads +38.1 % and -23.6 %.

We chose the PMOS pair in weak inversion, the candidate with the smallest
spread between fast_cold and slow_hot (1.054 against 1.47-1.81). In strong
inversion the current of a beta multiplier goes as the square of the
triode's conductance over the pair's beta. That conductance follows the
mobility, which rises at -40 C, so the current rises at fast_cold with the
process and the temperature together. In weak inversion the degenerated
device's source sits about U_T ln K from the rail (its bulk is on the
rail), which grows with temperature and offsets most of the conductance's
fall, and the process shift is most of what is left. The NMOS pair in weak
inversion still spreads 1.51x, which we read as the triode NMOS's
conductance falling faster with temperature than the triode PMOS's in this
kit. The runs do not separate the two effects. The direction at the
sign-off corners stays that of the devices' gm (fast_cold +1.4 %, slow_hot
-3.9 %), but small. The costs are a current of 1.56 uA, which the tuning
DAC has to copy up to the integrators' bias, and five times the gate area
of the strong-inversion forms.

### Model

`batlad/reference.py` solves the loop at each corner from the tables. For
a gate voltage of the pair's diode it finds the mirror's gate that carries
the diode's current, then the source of the degenerated device where that
device and the triode carry one current, and compares it with what the
mirror's diode takes at its gate. The operating point is the one crossing
of that difference from plus to minus in a scan of the pair's gate in
10 mV steps, refined with brentq. No crossing or more than one fails. The
device currents are the tables' grid values taken cubic in VDS and in VSB.
The tables' own look-up is linear there and reads low between grid points
where a current bends with VDS, in the triode above all, which sits at
63-97 mV (the check run below). The loop passes a device's error on
enlarged, as the current goes as 1/R in weak inversion and 1/R^2 in strong
inversion.

The random part is sigma of the reference current from each device's own
sigma_VT and sigma_beta (the pair constants of `batlad/mismatch.py` over
sqrt 2, at the device's whole width). The sensitivity to each device's beta
is a central difference of the solved loop (+-0.1 %), and to its threshold
that times -gm/ID at the device's bias. The constants are fitted at tt,
27 C and used at every corner. At typical (same compare run):

| device | from sigma_VT | from sigma_beta |
|---|---|---|
| mpd | 0.795 % | -0.153 % |
| mpk | -0.312 % | 0.123 % |
| mpr | -0.100 % | 0.413 % |
| mnd | 0.298 % | -0.163 % |
| mnc | -0.306 % | 0.169 % |
| total | 1.089 % | |

`tests/test_reference.py` holds the solver and the random part against the
square law's closed form (2 uA at K = 4, 100 uA/V2 and 50 kOhm).

### Against ngspice

`python3 -m batlad reference check specs/lpf3.toml` writes the cell's
netlist, runs an ngspice `.op` of it at each corner of the spec file (one
thread, its own folder under `build/reference/check/`, no nodeset) and holds
the reference current (mpr's ids) and the supply current within 5 % of the
model. A corner without a model figure or an ngspice run, an ngspice error
or an unparsed value fails, and so does a reference that settles with no
current. The run of 2026-12-23 (10 of 10 items pass):

| corner | model (uA) | ngspice (uA) | error | model supply (uA) | ngspice supply (uA) | error | sigma |
|---|---|---|---|---|---|---|---|
| typical | 1.5592 | 1.5579 | +0.082 % | 3.1720 | 3.1694 | +0.081 % | 1.089 % |
| slow_hot | 1.4989 | 1.4983 | +0.042 % | 3.0373 | 3.0381 | -0.024 % | 0.947 % |
| fast_cold | 1.5804 | 1.5784 | +0.127 % | 3.2350 | 3.2309 | +0.125 % | 1.339 % |
| slow_cold | 1.4876 | 1.4865 | +0.070 % | 3.0167 | 3.0146 | +0.068 % | 1.370 % |
| fast_hot | 1.6730 | 1.6718 | +0.073 % | 3.4105 | 3.4107 | -0.006 % | 0.933 % |

ngspice reaches the operating point from its own start at every corner.
Without the start-up in the cell, that says nothing yet about how the
reference leaves its state with no current.
