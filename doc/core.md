# lpf3_core: the filter core on its schematic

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
to it. The core has no layout yet: this note measures it on its schematic
before it is drawn, because the result may change the design.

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

## The core's rows on the schematic

The project's rows on `lpf3_core` take the specification's bounds
(signoff/lpf3.toml). The `signoff run` of 2026-12-23 on attempt 7's design
judged them on the schematic at the three corners, the 30-sample rows with
the kit's mismatch library at fixed seeds:

| row | where | figure | bound | schematic |
|---|---|---|---|---|
| core_dc_gain | 3 corners, tune 0 and 1 | -6.336 to -6.134 dB | -6.5 to -5.5 | met |
| core_f3db_low | 3 corners, tune 0 | 19.19 MHz at typical | at most 25 | met |
| core_f3db_high | 3 corners, tune 1 | 63.48 MHz at slow_hot | at least 50 | met |
| core_attenuation | 3 corners, tune 0 and 1 | 29.69 dB at slow_hot, tune 1 | at least 24 | met |
| core_iout_dc | 3 corners, tune 0 and 1 | under 0.0001 % of 2 x IB | -5 to 5 % | met |
| core_dc_gain_mismatch | typical, 30 samples, tune 0 and 1 | -6.740 dB (tune 0, sample 6), 6 of 60 outside | -6.5 to -5.5 | missed |
| core_attenuation_mismatch | typical, 30 samples, tune 0 and 1 | 27.34 dB (tune 0, sample 26) | at least 24 | met |
| core_f3db_low_mismatch | fast_cold, 30 samples, tune 0 | 24.24 MHz (sample 23), 14.85 to 24.24 | at most 25 | met |
| core_f3db_high_mismatch | slow_hot, 30 samples, tune 1 | 59.37 MHz (sample 13) | at least 50 | met |

Against the first design, core_f3db_low_mismatch is now met (it read
29.15 MHz, 8 of 30 outside), and core_dc_gain_mismatch misses by more
(6 of 60 samples outside against 3, -6.740 dB against -6.668 dB). The
sizer predicted both: the cut-off under mismatch is one of its
constraints and holds, while the gain with 2.9 sigma is missed at every
corner (doc/sizer.md).

`core_ac`'s iout_dc_pct divides the outputs' DC current by IB x the output
copy's units, which is the copies' bias only where the bias lines copy IB
1:1. On attempt 7's design a unit carries 11-39 % of IB, so the figure
reads 2.6-9.4x under the share of the copies' own bias; the row is still
met by far (under 0.001 % on that basis) (tests/misses.md row 43).

These rows are `stretch = true` for now: signoff prints each with its
verdict on the schematic, and none of them gates. A row of a cell without
a layout fails until the layout exists and must stand in
`signoff/pending`, and the locked pending list takes no new row, only
narrower ones or 'tool:' rows. The miss stands in the pending row
`scope:cell:lpf3_core` with its figure, and in tests/misses.md row 35.
When the core is drawn, each row met on its extracted netlist loses
`stretch` and gates.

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

The DC gain with mismatch is the one row the schematic still misses. Its
sigma, 0.27 dB at tune 0, needs to fall to about 0.11 dB for 2.9 sigma
to fit between a centre at -6.19 dB and the row's -6.5 dB. As the units'
VT term dominates at gm/ID 24, that asks for main units of about six
times the gate area, which the sizer found no room for (doc/sizer.md). The layout,
the extracted sign-off and the fault gm_half_width follow on this design.
