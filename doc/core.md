# lpf3_core: the filter core

The core is the leapfrog ladder of "A Low Voltage Tunable CMOS Current Mode
Filter", section 4.2.1, built from the three integrators of the design's
`lpf3` entry (design/lpf3.json, the sizer's best point of attempt 7,
doc/sizer.md). Each integrator is a cell of its own, so that the three can
differ in capacitor, outputs and feedback: `integ1` (lossy, one output
pair, cint 15.9 um), `integ2` (lossless, two output pairs, cint 23.6 um) and
`integ3` (lossy, two output pairs, cint 15.2 um), all in the PMOS form with
k = 1.5 (three main units over two-unit output copies). The bias lines
have devices of their own size (`line_bias`, `line_bias_cascode`,
`line_cascode`), so one unit carries 11-39 % of its integrator's IB, the
share set by the lines and varying with the corner. The netlist,
`cells/lpf3_core.spice`, is written by `batlad.netlist` from the design
file and rebuilt by make; signoff's rebuilt check holds the committed copy
to it. The core was measured on its schematic before it was drawn, because
the result could change the design; it is now drawn by
`batlad/layout/core.py`, and signoff judges its rows on the extracted
netlist, beside the schematic's figures (below).

## Ports and wiring

| port | what |
|---|---|
| VDD, VSS | supply, 1.2 V |
| INP, INN | the input current, into integ1's integrating nodes |
| OUTP, OUTN | the output current, integ3's second output pair |
| IB1, IB2, IB3 | one unit's bias current into each integrator's own bias line |

Each integrator inverts (its output copies are PMOS mirrors of the node's
voltage), so the couplings of the ladder's graph are made by the way each
output pair is wired: straight (OUTP to the P node) or crossed.

| output pair | drives | wired |
|---|---|---|
| integ1 | node 2 (N2P, N2N) | straight |
| integ2, first | node 1 (INP, INN) | crossed |
| integ2, second | node 3 (N3P, N3N) | crossed |
| integ3, first | node 2 | straight |
| integ3, second | OUTP, OUTN | straight |

Each loop of two neighbours holds one crossed pair, so every loop is
negative. The signs were checked by the response: with behavioural
integrators in place of the three cells (`tests/cases/core/`), the
generated wiring gives the third-order Butterworth of the stand-ins to
within 0.2 % of cut-off and 0.02 dB of gain, and crossing any one of the
first four pairs the other way leaves no Butterworth response
(`tests/test_core_bench.py`). The last pair sets only the output's sign,
which no magnitude shows. On the transistor netlist the core reads a DC
gain of -6.13 to -6.34 dB with a low-pass response at every corner (below).

The core was first measured on attempt 5's design (2026-12-23). Those runs
showed the filter model's sigmas off by up to 3.7x, bias-line devices in
triode and the cut-off at (fast_cold, tune 0) with no room for the core's
own spread. The model was mended on them (doc/models.md), the sizer was
run again (attempts 6 and 7, doc/sizer.md), and the figures below are of
attempt 7's design. The first design's figures are kept at the end.

## Layout

The three integrators stand side by side in the design's order, their
boxes 2 um apart (TopMetal1's 1.64 um space between the capacitors' top
plates) and their bottoms aligned. Each is drawn by the lone integ's
generator (`batlad/layout/cells.py`) into a cell of its own, without
labels, and the three share their primitive cells. `batlad/layout/core.py`
places them and draws the core's own wires:

- Each port leaves its integrator from its Metal3 track between the rows,
  by Via3 and Via4 at a point of the track clear of the PMOS stubs'
  Metal4, and runs down on Metal5 over the NMOS row and the substrate tie
  to a channel of Metal4 tracks under the core.
- The two nets of each differential pair lie on neighbouring tracks. The
  drops of the outputs and of the bias sit at the inner end of their
  track, each input's at the point of its track nearest the middle of its
  net's other drops.
- The shorter net of each pair is lengthened at one end of its track until
  both have the same drawn length, drops included: 229.2 um for INP and
  INN, 310.9 um for node 2, 173.1 um for node 3 and 95.1 um for the
  output (`tests/test_core_layout.py` measures them again from the plan).
- A Metal1 rail 2 um wide runs above the core for VDD and one below for
  VSS; each integrator's ties join them across the width of its rows.
  VSS is the one substrate ground.
- The pins are labelled on metal in the top cell: INP and INN on their
  Metal4 tracks at the core's left edge, OUTP and OUTN at its right edge,
  IB1 to IB3 on short Metal4 tracks under their integrators, VDD and VSS
  on the rails.

The `signoff run` of 2026-12-23 finds the core clean in the kit's DRC, and
its LVS matches 112 devices and the 9 ports with their sizes; the
extraction takes wire resistance and capacitance (`parasitics = "rc"`).

| figure | value |
|---|---|
| drawn box (lpf3_core.area_um2) | 332.75 x 51.625 um, 17178 um2 |
| area model (the layout's plan, `make check-area`) | 17178 um2, +0.000 % |
| the three integrators' own boxes summed | 13327 um2 |
| MIM plates | 2082 um2 |
| wiring capacitance of the core (lpf3_core.wiring_fF) | 907 fF |

The integrators' own boxes leave out the gaps between the integrators, the
rails and the channel, 3851 um2 or 22 % of the drawn box. Attempts 1 to 7
of the sizer took that sum as the core's area (tests/misses.md row 46);
the sizer now takes the core's box from its plan (`area.core_parts`,
doc/sizer.md), 17178 um2 for this design. With the bias block's stated
3000 um2 the block would take about 20200 um2 of the row's 30000.

The extracted wiring capacitance of each node of the ladder, summed over
its pieces from the netlist of the same run:

| node | P half, fF | N half, fF |
|---|---|---|
| 1 (INP, INN) | 89.8 | 107.5 |
| 2 (N2P, N2N) | 141.2 | 136.9 |
| 3 (N3P, N3N) | 90.5 | 71.9 |
| output (OUTP, OUTN) | 27.7 | 26.1 |

The core's own wires of each pair are equal in length, yet the halves'
wiring still differs by up to 19 fF a node, about 5 % of integ1's cint.
The difference lies in the integrators' own tracks and in what crosses
them, which was not broken down further (tests/misses.md row 45). The
extracted netlist also gives each device its drain and source areas,
which the schematic leaves to the model's defaults.

## Benches

`benches/core_ac.sp` feeds a differential AC current into INP and INN,
holds OUTP and OUTN at the input node's DC level, and feeds each IB port
from an ideal source: the design's current at the tune setting (linear
between the tune ends, 9.1094 and 24.4935 uA of IB), the same at every corner
(`benches/core_bias.inc`, written from the design file). It prints
gain_db at 10 kHz, f3db_mhz (the highest crossing 3.01 dB under it, -1
when there is none, which fails both cut-off rows), atten3x_db, peaking_db,
power_mw of the core with its bias currents, iout_dc_ua and iout_dc_pct
(the output-holding sources' DC current, absolute and over the output
copies' bias) and offset_ua (OUTP less OUTN). A dead core still prints a
number for each. Its measurement code is held to hand figures on an ideal
Butterworth stand-in: cut-off within 0.2 %, attenuation at 3x within
0.02 dB of 10 log10(730), the highest of several crossings, the two
outputs' DC in both orders, and the power of the three bias sources
(`tests/test_core_bench.py`).

`benches/core_op.sp`, generated from the design file, prints the least
margin past PSP's vdss of each device kind over the three cells and both
halves, the bias lines included, each integrator's bias unit against its
IB, and each input node's DC level. It reads device quantities by name, so
it runs on the schematic only.

## Model and benches at the sign-off corners

The filter model (`python3 -m batlad core predict`) solves each
integrator's operating point and small signal from the device tables, adds
the load of the output pairs that arrive at each node from their senders,
and takes the ladder's figures with these real integrators. Both columns
come from `make core-study` (`python3 -m batlad core study specs/lpf3.toml
signoff/lpf3.toml`, 2026-12-23, attempt 7's design); the benches ran on the
schematic.

| corner | tune | gain dB model / core_ac | f3db MHz | atten3x dB | peaking dB | power mW |
|---|---|---|---|---|---|---|
| typical | 0 | -6.189 / -6.187 | 19.09 / 19.19 | 30.80 / 30.13 | 0.310 / 0.231 | 0.178 / 0.178 |
| typical | 1 | -6.274 / -6.271 | 65.00 / 66.81 | 30.17 / 29.99 | 0.191 / 0.217 | 0.716 / 0.713 |
| slow_hot | 0 | -6.232 / -6.229 | 17.71 / 18.01 | 30.34 / 29.83 | 0.233 / 0.179 | 0.193 / 0.194 |
| slow_hot | 1 | -6.339 / -6.336 | 61.41 / 63.48 | 29.78 / 29.69 | 0.137 / 0.166 | 0.817 / 0.816 |
| fast_cold | 0 | -6.139 / -6.134 | 19.35 / 19.08 | 31.46 / 30.52 | 0.434 / 0.308 | 0.157 / 0.156 |
| fast_cold | 1 | -6.202 / -6.198 | 66.57 / 68.01 | 30.66 / 30.33 | 0.271 / 0.287 | 0.595 / 0.592 |

The nominal model holds: gain within 0.01 dB, f3db from 1.4 % high to
3.3 % low, attenuation 0.09-0.94 dB high, peaking within 0.13 dB and power
within 1 %. `make check-predictions` holds these figures at the six
points, with limits of 0.5 dB of gain, 15 % of f3db, 3 dB of attenuation,
0.5 dB of peaking and 10 % of power, each well under a factor of 2 or a
swapped sense (`batlad/core.py`, `tests/test_core.py`). It also holds the
model's least margin of every device kind against `core_op` within 10 mV
(below).

The gain's centre sits 0.11-0.32 dB under the ideal -6.02 dB, within
0.05 dB of the first design's at each point: the sizer holds it at every corner with
2.9 sigma of mismatch on either side (design review P4), and the spread
still does not fit into the row (doc/sizer.md).

The cut-off spreads less over the corners than on the first design (18.0
to 19.2 MHz at tune 0 against 15.2 to 24.0). The bias lines' own devices
(`mbr` 4.58/1.4 um against sink units of 1.55/0.22 um) give a unit current
that follows the corner: 14.9 % of IB at typical, 17.9 % at slow_hot and
10.6 % at fast_cold at tune 0 (core_op below), which offsets the devices'
own speed. The model reads the same shares within 0.2 points of IB.

The power is the core's alone with ideal bias; the bias reference, its
start-up and the tuning DAC come with the bias block. At (slow_hot,
tune 1) the core draws 0.816 mW of the row's 1.2 mW. The bias lines carry
IB in each of their three branches, so they draw more than the units at
tune 0.

## The core's rows, schematic and extracted

The project's rows on `lpf3_core` take the specification's bounds
(signoff/lpf3.toml). Two `signoff run`s of 2026-12-23 on attempt 7's
design judged them at the three corners, the 30-sample rows with the
kit's mismatch library at fixed seeds: the first on the core's schematic,
before it was drawn, and the second on its extracted netlist, with wire
resistance and capacitance.

| row | where | schematic | extracted | bound | extracted verdict |
|---|---|---|---|---|---|
| core_dc_gain | 3 corners, tune 0 and 1 | -6.336 dB at slow_hot, t1 | -6.303 dB at slow_hot, t1 | -6.5 to -5.5 | met |
| core_f3db_low | 3 corners, tune 0 | 19.19 MHz at typical | 17.27 MHz at typical | at most 25 | met |
| core_f3db_high | 3 corners, tune 1 | 63.48 MHz at slow_hot | 57.34 MHz at slow_hot | at least 50 | met |
| core_attenuation | 3 corners, tune 0 and 1 | 29.69 dB at slow_hot, t1 | 29.49 dB at slow_hot, t1 | at least 24 | met |
| core_iout_dc | 3 corners, tune 0 and 1 | under 0.0001 % of 2 x IB | 0.0034 % at slow_hot, t1 | -5 to 5 % | met |
| core_dc_gain_mismatch | typical, 30 samples, tune 0 and 1 | -6.740 dB (t0, sample 6), 6 of 60 outside | -6.733 dB (t0, sample 3), 4 of 60 outside | -6.5 to -5.5 | missed |
| core_attenuation_mismatch | typical, 30 samples, tune 0 and 1 | 27.34 dB (t0, sample 26) | 26.35 dB (t0, sample 28) | at least 24 | met |
| core_f3db_low_mismatch | fast_cold, 30 samples, tune 0 | 24.24 MHz (sample 23) | 20.42 MHz (sample 30) | at most 25 | met |
| core_f3db_high_mismatch | slow_hot, 30 samples, tune 1 | 59.37 MHz (sample 13) | 52.75 MHz (sample 18) | at least 50 | met |

The eight rows met on the extracted netlist gate: a change that misses
one fails CI. core_dc_gain_mismatch misses on both netlists and stays a
stretch row, printed and gating nothing, because the locked pending list
takes no new row, only narrower ones or 'tool:' rows; its figure stands in
the pending row `scope:cell:lpf3_core` and in tests/misses.md row 35.

The six points of the nominal rows, schematic (`make core-study`) and
extracted (the second `signoff run`):

| corner | tune | gain dB | f3db MHz | atten3x dB |
|---|---|---|---|---|
| typical | 0 | -6.187 / -6.178 | 19.19 / 17.27 | 30.13 / 30.01 |
| typical | 1 | -6.271 / -6.239 | 66.81 / 60.18 | 29.99 / 29.76 |
| slow_hot | 0 | -6.229 / -6.220 | 18.01 / 16.27 | 29.83 / 29.74 |
| slow_hot | 1 | -6.336 / -6.303 | 63.48 / 57.34 | 29.69 / 29.49 |
| fast_cold | 0 | -6.134 / -6.126 | 19.08 / 17.09 | 30.52 / 30.37 |
| fast_cold | 1 | -6.198 / -6.168 | 68.01 / 61.10 | 30.33 / 30.09 |

The extraction lowers the cut-off by 9.7-10.4 % at every point, the added
capacitance of the wires and of the devices' drain and source areas on the
ladder's nodes, which the filter model and the sizer leave out
(tests/misses.md row 47). The tune-1 row keeps 14.7 % nominally and 5.5 %
in the worst of 30 samples at slow_hot, against 27 % and 19 % on the
schematic. The gain moves up by 0.008-0.033 dB and the attenuation down by
at most 0.24 dB.

`core_ac`'s iout_dc_pct divides the outputs' DC current by IB x the output
copy's units, which is the copies' bias only where the bias lines copy IB
1:1. On attempt 7's design a unit carries 11-39 % of IB, so the figure
reads 2.6-9.4x under the share of the copies' own bias; the row is still
met by far (tests/misses.md row 43).

## Mismatch: model and 30 samples

The mended model (doc/models.md) takes each unit's gm mismatch for the
gain, spreads the current errors of every device on a node through the
common-mode balance, and counts each integrator's bias line, found by
moving each line device in turn and solving the lines again. The offset
counts the output copies against their replicas and each node's sinks
against its stacks; the lines, common to both halves, add nothing to it.
Both columns come from the same `make core-study` run, at typical; the
samples' sigma is signoff's over 30 fixed seeds (a sigma from 30 samples
scatters by about 13 %).

| tune | figure | model | 30 samples | model / samples |
|---|---|---|---|---|
| 0 | gain_db | 0.242 dB | 0.272 dB | 0.89 |
| 0 | atten3x_db | 1.62 dB | 1.25 dB | 1.30 |
| 0 | f3db_mhz | 1.60 MHz | 1.55 MHz | 1.03 |
| 0 | offset_ua | 0.819 uA | 0.836 uA | 0.98 |
| 1 | gain_db | 0.131 dB | 0.136 dB | 0.96 |
| 1 | atten3x_db | 0.806 dB | 0.584 dB | 1.38 |
| 1 | f3db_mhz | 2.72 MHz | 2.68 MHz | 1.02 |
| 1 | offset_ua | 3.03 uA | 3.08 uA | 0.99 |

Seven of the eight model sigmas lie within 30 % of the samples'. The
attenuation's at tune 1 reads 1.38x (tests/misses.md row 36), and the one
at tune 0 1.30x, at the bar. Both read high on the first design too (below),
so the model's attenuation sigma errs on the safe side by about a third.
The line's share dominates the spread of f3db and attenuation: the model
puts the unit bias's sigma from the line at 12.1 % at tune 0 and 7.5 % at
tune 1 (the sizer's report of attempt 7). The offset's 3 sigma, 2.5 uA at tune 0 and 9.2 uA at
tune 1, lies far over the 1 uA of the stretch row offset (P5).

The mended model on the first design's figures, computed with
`core.sigmas` on attempt 5's design (the same code, a scratch call) beside
that design's 30 samples of the first `make core-study`, read:

| tune | figure | mended model | 30 samples | ratio | first model's ratio |
|---|---|---|---|---|---|
| 0 | gain_db | 0.245 dB | 0.262 dB | 0.94 | 1.36 |
| 0 | atten3x_db | 1.215 dB | 0.948 dB | 1.28 | 0.45 |
| 0 | f3db_mhz | 1.392 MHz | 1.42 MHz | 0.98 | 0.27 |
| 0 | offset_ua | 0.627 uA | 0.601 uA | 1.04 | 1.04 |
| 1 | gain_db | 0.108 dB | 0.103 dB | 1.05 | 1.72 |
| 1 | atten3x_db | 0.472 dB | 0.334 dB | 1.41 | 0.66 |
| 1 | f3db_mhz | 1.905 MHz | 1.81 MHz | 1.05 | 0.39 |
| 1 | offset_ua | 2.56 uA | 2.42 uA | 1.06 | 1.06 |

## Operating point: core_op at six points

Least margin past vdss in mV over the three integrators and both halves,
from the same `make core-study` run (schematic). `mtr`, `mtr2`, `mbt` and
`mbt2` are the bias lines' triode devices and are not judged. The output
stacks sit at the node they feed, which at the Butterworth setting is at
the level of the sender's own node.

| kind | typical t0 | typical t1 | slow_hot t0 | slow_hot t1 | fast_cold t0 | fast_cold t1 |
|---|---|---|---|---|---|---|
| mm, mf, mo | 72.44 | 87.28 | 60.36 | 69.20 | 81.19 | 100.9 |
| mc, mfc, moc | 55.04 | 93.40 | 43.35 | 98.36 | 73.20 | 96.13 |
| mb, mbo | 32.73 | 46.07 | 35.74 | 52.20 | 30.93 | 42.56 |
| mbc, mboc | 560.5 | 432.2 | 519.8 | 362.4 | 619.5 | 517.6 |
| mbcd | 145.3 | 185.1 | 133.7 | 180.8 | 166.3 | 197.9 |
| mbcd2 | 334.7 | 152.4 | 263.1 | 58.35 | 413.9 | 254.3 |
| mbcr | 62.86 | 78.12 | 37.98 | 56.80 | 95.70 | 105.6 |
| mbr | 10.56 | 21.24 | 9.511 | 22.53 | 13.03 | 22.00 |
| mcr | 345.4 | 390.4 | 346.6 | 397.7 | 345.3 | 383.4 |
| mcr2 | 625.5 | 466.6 | 580.2 | 399.3 | 670.7 | 534.9 |
| mtr | -138.0 | -185.6 | -152.3 | -203.3 | -118.0 | -161.6 |
| mtr2 | -135.5 | -184.8 | -150.3 | -203.3 | -114.9 | -159.9 |
| mbt | -4.453 | -10.92 | -4.988 | -11.55 | -3.024 | -9.458 |
| mbt2 | 3.073 | -12.36 | 1.088 | -17.84 | 4.862 | -7.404 |
| unit bias over IB, % | -85.08 | -68.23 | -82.06 | -60.83 | -89.36 | -76.91 |
| input node, V | 0.837 | 0.749 | 0.826 | 0.719 | 0.852 | 0.783 |

Every device that must be saturated is, at the three corners and both
tune ends: the signal devices keep at least 43 mV and the bias lines'
devices at least 9.5 mV (`mbr` at slow_hot, tune 0, the sizer's 10 mV
margin missed by 0.5 mV). `mbcd2`, 123 mV into triode at (slow_hot, tune 1)
on the first design, keeps 58 mV. The model's margins of every judged
kind lie within 10 mV of these at the six points (`make
check-predictions`, 221 of 221 items). The three input nodes sit at one
level, since each node's stacks and sinks balance.

## Cut-off rows at the reference's current

The benches take the design's typical bias at every corner. The bias
reference chosen for the block (doc/models.md) gives 1.0136x of its
typical current at fast_cold and 0.9613x at slow_hot, and 1.0543x and
0.9340x at its 3-sigma ends there. With the core's bias scaled by that
factor (core_ac's `ib_scale`, same `make core-study` run):

| row | corner, tune | bias over design | f3db MHz | margin |
|---|---|---|---|---|
| core_f3db_low | fast_cold, 0 | 1.0136 (modelled ratio) | 19.45 | 5.55 MHz, 22.2 % |
| core_f3db_low | fast_cold, 0 | 1.0543 (3 sigma high) | 20.59 | 4.41 MHz, 17.6 % |
| core_f3db_high | slow_hot, 1 | 0.9613 (modelled ratio) | 60.83 | 10.83 MHz, 21.7 % |
| core_f3db_high | slow_hot, 1 | 0.9340 (3 sigma low) | 58.95 | 8.95 MHz, 17.9 % |

Both cut-off rows now keep 18-22 % at the reference's ends, room that the
core's own spread takes (the 30-sample rows above). At fast_cold the
tune-0 row is not the tightest corner for this design: the sizer found
typical the fastest at tune 0, and there core_ac reads 19.19 MHz.

## Fault gm_half_width

The fault halves the W of integ2's output copies `mo` (both pairs, both
halves) through the design key `unit_output`, 3.565/0.33 um against the
main unit's 7.13/0.33 um, and keeps the replicas `mbo` and `mboc`
(`tests/faults/gm_half_width.patch`; design review W1). A halved copy at
the main devices' gate voltage gives less current and gm than its
full-width replicas expect, so the ladder's middle couplings drop, and
the DC the replicas still sink moves the neighbouring nodes. The build writes the netlists and the layout again; signoff's
faults check simulates `spec:core_attenuation` on the patched copy's
extracted netlist and finds it missed (`signoff run`, 2026-12-23).

At the three corners and both tune ends, the patched core on its schematic
and extracted (`signoff sim signoff/lpf3.toml core_ac --samples 0`, with
and without `--schematic`, on a patched copy, 2026-12-23), and the filter
model on the patched design file (`python3 -m batlad core predict
specs/lpf3.toml --design ...`, the same day):

| corner | tune | atten3x dB model / schematic / extracted | f3db MHz extracted | gain dB extracted | iout_dc % extracted |
|---|---|---|---|---|---|
| typical | 0 | 19.77 / 19.95 / 20.19 | 9.57 | -6.257 | 4.31 |
| typical | 1 | 20.46 / 20.75 / 20.95 | 34.58 | -6.351 | 9.17 |
| slow_hot | 0 | 19.35 / 19.60 / 19.87 | 8.94 | -6.322 | 5.21 |
| slow_hot | 1 | 20.14 / 20.49 / 20.71 | 32.84 | -6.447 | 11.32 |
| fast_cold | 0 | 20.42 / 20.48 / 20.68 | 9.64 | -6.179 | 3.03 |
| fast_cold | 1 | 20.95 / 21.18 / 21.34 | 35.46 | -6.246 | 6.62 |

The attenuation falls to 19.9-21.3 dB on the extracted netlist, beside the
review's hand estimate of about 19 dB at 3x by a node balance, and under
the row's 24 dB at every point. The model reads 0.1-0.4 dB under the
schematic. The fault also halves the cut-off (core_f3db_high missed at
every corner) and leaves 3-11 % of the copies' bias at the output
(core_iout_dc missed at tune 1 and at slow_hot, tune 0), while the DC gain
stays inside its row; the entry names the attenuation, the row the fault
was written for.

## The first design (attempt 5)

The same runs on attempt 5's design (`make core-study` and `signoff run`,
2026-12-23, before the model was mended) read gain -6.124 to -6.302 dB,
f3db 15.24-23.98 MHz at tune 0 and 57.55-89.17 MHz at tune 1, attenuation
at least 30.10 dB and at most 1.016 mW. core_dc_gain_mismatch missed with
3 of 60 samples (-6.668 dB) and core_f3db_low_mismatch with 8 of 30
(29.15 MHz at fast_cold). `mbcd2` was 27.6 mV (typical) and 123.4 mV
(slow_hot) into triode at tune 1 and `mbr` 1.2 mV at (fast_cold, tune 0).
At the reference's 3-sigma end the tune-0 row kept 0.14 MHz.

## What follows

The DC gain with mismatch is the one row the core still misses, on the
schematic and extracted alike. Its sigma, 0.27 dB at tune 0, needs to fall
to about 0.11 dB for 2.9 sigma to fit between a centre at -6.19 dB and the
row's -6.5 dB. As the units' VT term dominates at gm/ID 24, that asks for
main units of about six times the gate area, which the sizer found no room
for (doc/sizer.md); the design study of architecture step 7 takes it up.
The extraction's 10 % lower cut-off is not in the sizer yet
(tests/misses.md row 47), and the next sizing should take it; the core's
routing area is (row 46).
