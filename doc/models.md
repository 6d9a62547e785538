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

### Gain, attenuation and cut-off

The sigmas of the DC gain, of the attenuation at 3x and of f3db are
first-order sensitivities of the graph, summed in power over independent
mismatch variables (`filtermodel.mismatch_basis`). The filter model of the
core's first measurement took every unit's gm to follow its current and
left the bias lines out. On the core's 30 samples that read the gain's
sigma 1.4-1.7x too high and the sigmas of attenuation and f3db 1.5-3.7x
too low (design review P1, P2). The model now works as follows.

- Each group of unit fingers moves by its mean over both halves: the main
  device's 2 n_m fingers, each feedback copy's 2 n_f, each output copy's
  and each replica's 2 n_o, and the input node's 2 n_b sinks. The mean's
  VT and beta are two independent variables. One finger's own sigma is
  the fitted pair sigma over sqrt(2).
- At its own gate voltage a VT step dVT moves a unit's current by
  -gm/ID dVT and its gm by -kappa gm/ID dVT, with
  kappa = d ln gm / d ln ID (1 in weak inversion, 0.5 for a square law,
  read off the tables). A beta step moves both by dbeta. The gain follows
  the gm errors of the main device, the feedback copies and the output
  copies. The saturated pairs below hold this gm figure against the kit's
  mismatch library.
- The current errors of every device on a node, the sinks' and the
  arriving replicas' included, move the node's common-mode DC. The
  common-mode balance M z = r spreads them over the nodes. Here z_j is
  the relative current shift of the units on gate j, M has n_b on its
  diagonal and n_o from each integrator that sends a pair to the node,
  and r_j is the node's excess of sink current. A shift z_j scales every
  gm on gate j by kappa z_j, which moves that integrator's tau and so the
  cut-off and the attenuation, not the gain.
- Each integrator's bias line (mbt, mbcd, mbcd2, mbt2, mtr, mcr, mcr2,
  mtr2, mbcr, mbr in the PMOS form) sets all its sinks and replicas at
  once. Its sigma is found by moving each line device's VT by 1 mV and
  its beta by 1 % in turn, solving the lines again from the tables, and
  reading the relative change of one sink unit's current
  (`models.line_sigma`). Its r is the column of M, so z moves that
  integrator alone by the line's error, scaled by kappa on its tau.

The tests hold the model to hand figures. For the lone integrator a beta
step gives sigma(ln H) = sigma_beta sqrt((k + 1) / 4), and a VT step
kappa gm/ID sigma_VT sqrt((k + 1) / 4). The sinks and the line leave the
lone integrator's gain. The line alone is held against direct steps of
each tau. A fixed-seed Monte Carlo of the graph (4000 draws, seed 1) agrees
within 10 % with every term present. For mbr, a sink unit itself, the line
sensitivity is the sink's gm/ID within 5 %.

On attempt 5's design (doc/sizer.md) the model reads the bias line's sigma
at 14.5 % of the unit bias at tune 0 and 6.6 % at tune 1 (typical, a
scratch call of `models.line_sigma`, 2026-12-23). The triodes mbt, mbt2,
mtr, mtr2 and the diode mbr give nearly all of it; each cascode adds under
0.5 % of the variance. On attempt 7's design, with larger triodes and a
long mbr, it reads 12.1 % and 7.5 % (the sizer's report). The model's sigmas
against the core's 30 samples are in doc/core.md.

### Offset and noise

- Output offset: each output pair (copy against its replica) and each
  input node's sinks against its main and feedback units inject a DC
  error, carried to the output by the graph's DC transfers. The bias
  lines are common to both halves of an integrator, so to first order they
  add nothing to the differential offset. At 1 % and 10 uA it gives
  0.35 uA sigma.
- Input noise: the PSD injected at each input node and at the output,
  referred to the input through the graph at 10 MHz. The integrator gives
  its node and output PSDs from the tables (`models.integ_noise_a2hz`).
  It is not compared with ngspice yet, as the noise bench is not built.

## Matching of a saturated pair

The mismatch constants are fitted on pairs in the linear region (|VGS|
0.8 V, |VDS| 0.1 V, doc/tables.md), while the mirrors work in saturation.
The filter's gain follows each unit's gm, not its current, so we compare
two figures of a saturated pair with the fit:

- the current mismatch, sigma_I = sqrt((gm/ID x sigma_VT)^2 + sigma_beta^2),
- the gm mismatch, sigma_gm = sqrt((kappa x gm/ID x sigma_VT)^2 + sigma_beta^2).

Here gm/ID is the pairs' own measured mean and kappa = d ln gm / d ln ID of
the unit at its bias. At a fixed gate a VT error moves gm by
(dgm/dVGS)/gm = kappa x gm/ID, and a beta error moves gm as much as the
current. Kappa is 1 in weak inversion and 0.5 for a square law. One `.op`
gives no kappa of the samples, so we read it off the typical table at the
point's VGS and VDS, by a central difference of gm over +-5 mV of VGS.

The measurement is a run of the kit's mismatch library on the units of
`integ` in `design/lpf3.json`, with 200 pairs a point, seed 1003 (the fit
uses 1001 and 1002), tt 27 C, one ngspice run on one thread in
`build/tables/check/pair_sat/`. The 400 devices of a point share the gate,
the source and one drain line held at the stated VDS. The measured figures
are the sample standard deviations over the pairs of dID/ID and of dgm/gm,
each difference taken over the pair's mean.

- PMOS main unit at |VDS| 0.3 V, at the |VGS| where the typical table
  gives it the unit current of each tune end of the core. That current is
  the integrator model's main-unit current in the core's first integrator
  at each tune end's IBIAS (`lpf3`'s `ibias_ua`), as the bias lines set it
  (`tablecheck.unit_currents`). The unit is `integ`'s, and the check fails
  if an integrator of the core has another main unit.
- NMOS sink unit at its operating point in the PMOS integ at its design
  bias, typical: the gate, drain and current that the integrator model
  (`models.integ_op`) solves for one sink unit, its bias lines included.
  `make check-predictions` holds the model's sink margin within 10 mV of
  `benches/int_op.sp` on the schematic. An earlier version solved the
  cascode line a second time, in code of its own, for this point; on the hand-started
  integ (10 uA, line and units alike) it gave 0.388 V at the gate and
  0.344 V at the drain, where int_op, run in ngspice with the sink's node
  voltages printed as well, read 0.388 V and 0.341 V.

Before the run every point must be 10 mV past the tables' vdsat, and in the
run every device 10 mV past PSP's vdss, or the check fails. Each error is
(fit - measured) / measured, held within 20 % as the items
`pair_sat.*.sigma_id_err_pct` and `pair_sat.*.sigma_gm_err_pct` of
`make check-tables`. The units and the tune-end currents follow the design
file, so the items follow the sizer's design. Figures from
`python3 -m batlad tables check specs/lpf3.toml` of 2026-12-23 on the
present design file (attempt 7, doc/sizer.md: IBIAS 9.109 and 24.49 uA
at the tune ends, 1.369 and 7.840 uA a main unit):

| unit | W/L (um) | \|VGS\| (V) | \|VDS\| (V) | ID (uA) | gm/ID measured (1/V) | kappa (table) | sigma dID/ID measured (%) | fit (%) | error | sigma dgm/gm measured (%) | fit (%) | error | least margin past vdss (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PMOS main, tune 0 | 7.13/0.33 | 0.362 | 0.3 | 1.369 | 24.5 | 0.827 | 5.178 | 4.986 | -3.7 % | 4.283 | 4.152 | -3.1 % | 185.4 |
| PMOS main, tune 1 | 7.13/0.33 | 0.4501 | 0.3 | 7.84 | 15.53 | 0.660 | 3.253 | 3.230 | -0.7 % | 2.203 | 2.228 | +1.2 % | 160.1 |
| NMOS sink, 3.294 uA | 1.55/0.22 | 0.396 | 0.1694 | 3.253 | 19.30 | 0.743 | 16.89 | 17.91 | +6.0 % | 12.66 | 13.35 | +5.4 % | 43.5 |

All six items pass. The same check on attempt 5's design, the one the
core was first measured on (tune ends 1.7781 and 14.8411 uA a unit, lines
and units alike), read:

| unit | W/L (um) | \|VGS\| (V) | \|VDS\| (V) | ID (uA) | gm/ID measured (1/V) | kappa (table) | sigma dID/ID measured (%) | fit (%) | error | sigma dgm/gm measured (%) | fit (%) | error | least margin past vdss (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PMOS main, tune 0 | 2.32/0.32 | 0.4249 | 0.3 | 1.788 | 17.77 | 0.697 | 6.707 | 6.291 | -6.2 % | 4.695 | 4.448 | -5.3 % | 169.7 |
| PMOS main, tune 1 | 2.32/0.32 | 0.604 | 0.3 | 14.86 | 7.865 | 0.525 | 3.014 | 2.936 | -2.6 % | 1.757 | 1.778 | +1.2 % | 81.4 |
| NMOS sink, 5.137 uA | 2.2/0.52 | 0.3554 | 0.1762 | 5.164 | 16.24 | 0.678 | 7.630 | 8.151 | +6.8 % | 5.198 | 5.555 | +6.9 % | 40.6 |

All six items passed there too. In that run a unit pair's gm spreads 0.70x
as much as its current at tune 0, 0.58x at tune 1 and 0.68x in the sink
(0.83x, 0.68x and 0.75x on attempt 7's units). The current's
fit taken for gm (kappa 1) would read 34 %, 67 % and 57 % over the measured
gm spread. The sink's figures of the current repeat those of the earlier
run below.

Before the gm comparison the PMOS points sat at gm/ID 8 and 20 (design
review V2), and the check compared the current only. The CI run of
2026-12-23 on a clean clone read the sized units, and the same check read
the hand-started units the same day, before the re-size:

| unit | W/L (um) | gm/ID measured (1/V) | sigma dID/ID measured (%) | fit (%) | error |
|---|---|---|---|---|---|
| sized PMOS main, gm/ID 8 | 2.32/0.32 | 7.99 | 3.087 | 2.977 | -3.6 % |
| sized PMOS main, gm/ID 20 | 2.32/0.32 | 19.98 | 7.378 | 7.054 | -4.4 % |
| sized NMOS sink, 5.137 uA | 2.2/0.52 | 16.24 | 7.630 | 8.151 | +6.8 % |
| hand-started PMOS main, gm/ID 8 | 4/0.5 | 7.99 | 1.893 | 1.822 | -3.7 % |
| hand-started PMOS main, gm/ID 20 | 4/0.5 | 19.98 | 4.505 | 4.304 | -4.5 % |
| hand-started NMOS sink, 10 uA | 4/2 | 10.37 | 1.845 | 1.968 | +6.6 % |

With 200 pairs the measured sigma itself scatters by about 5 %
(1 / sqrt(2 x 199)). On the hand-started units the same deck with seeds
1004 to 1007, run once each outside the check, read -3.6 to +2.5 % at
gm/ID 8, -12.2 to -1.7 % at gm/ID 20 and -13.4 to +12.7 % for the sink.
At gm/ID 20 all five seeds read the fit under the measurement, by 5.6 % on
average, so the fit may read the tune-0 units about 5 % optimistic. The
runs on attempts 5 and 7 read both fits under the measurement at tune 0
too (-6.2 % and -5.3 %, -3.7 % and -3.1 %), at seed 1003 only. The comparison is at typical and at these three
points only.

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

## Output copies of their own size

An integrator entry may give its output copies mo a size of their own,
`unit_output` (`w_um`, `l_um`), the main unit's where the key is absent.
It sizes mo alone; the replicas, the cascodes and every other device keep
their units, so a design without the key gives the same netlists, views
and figures as before. The model solves mo from its own table device, and
gm_o, mo's capacitances, the margins of mo and moc, the copies' mismatch,
noise and THD follow it. The copies then no longer carry what their
replicas carry, and the model gives the difference as the output DC error,
each output's replica current less its copy current. It is taken against
the main units' current at the solved node, so it is exactly zero for
copies of the main unit's size, and `iout_dc_ua` gives it as int_cm reads
it (negative for weaker copies in the PMOS form, positive in the NMOS
form).

In the filter core each output's error enters the node it feeds through
the common-mode balance M z = r of the mismatch model, with n_o q from each
sender (q is one copy unit's gm over one main unit's). The gm on each gate,
the node levels and the stacks' margins follow z to first order, and the
nodes draw the copies' shortfall back from the supply. A lossy end's
termination is (n_m - n_f) / n_o output copies' gm, so weaker copies leave
that node more loss than the ladder asks, carried as a lower A0.

The lone integ was compared on `tests/cases/design/pmos_k3_unit_output.json`,
the PMOS k = 3 case with copies of 2/0.5 um (half the main unit's W), at
typical and 10 uA. The ngspice figures come from `signoff sim` of its
variant build on the schematic (int_op, int_ac, int_cm, and int_thd at
25 MHz, 2026-12-23, kept in `tests/fixtures/pmos_k3_unit_output_ngspice.txt`):

| figure | model | ngspice |
|---|---|---|
| mo margin (mV) | 69.34 | 69.36 |
| moc margin (mV) | 156.86 | 157.34 |
| fu (MHz) | 9.850 | 10.035 |
| output DC error, iout_dc_ua (uA) | -4.722 | -4.732 |
| supply power (uW) | 192.21 | 192.36 |
| THD at 25 MHz (%) | 1.241 | 1.206 |
| output fundamental at 25 MHz (uA) | 2.890 | 2.890 |

A copy unit carries 5.27 uA against the main unit's 9.99 uA. With the
copies taken at the main unit's size the model reads fu 18.25 MHz, mo's
margin 43.4 mV and no DC error. `tests/test_design_unit_output.py` holds
fu and the DC error within 10 % and the margins within 10 mV of these runs.

The core was compared on `tests/cases/core/lpf3_unit_output.json`, the
core of `design/lpf3.json` with copies of 3.565/0.33 um in every
integrator, at typical. The ngspice figures are core_ac and core_op on its
schematic (2026-12-23, kept in `tests/fixtures/lpf3_unit_output_core_ngspice.txt`),
each cell given as model / ngspice:

| tune | gain (dB) | f3db (MHz) | atten3x (dB) | power (mW) | iout_dc_ua (uA) | nodes 1 and 2 (V) |
|---|---|---|---|---|---|---|
| 0 | -11.966 / -11.986 | 7.75 / 7.58 | 17.21 / 16.56 | 0.1752 / 0.1758 | -1.061 / -1.058 | 0.8293, 0.8256 / 0.8299, 0.8268 |
| 1 | -12.127 / -12.162 | 25.71 / 25.66 | 16.79 / 16.37 | 0.6976 / 0.6983 | -6.109 / -6.072 | 0.7367, 0.7310 / 0.7377, 0.7326 |

Every least margin lies within 4.2 mV of core_op, the signal devices' within
3.1 mV. The model's lone levels
are 0.8364 V and 0.7480 V, so the first-order balance reads the nodes'
shifts about 10 % larger than ngspice does. Without the balance the power
reads 7-10 % low and the nodes 6-15 mV high. The two layout cases with
their own copies, `pmos_k1p5_unit_output.json` (two output pairs, lossy)
and `pmos_k3_unit_output.json`, pass drc, lvs and pex in
`python3 -m batlad variant check` (2026-12-23), which `make check-layouts`
runs on every case. The benches of the lone integ serve one output pair,
so the two-pair case is not simulated.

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
