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
| IB1, IB2, IB3 | the input current IB of each integrator's own bias line, of which one unit carries 11-39 % at the sign-off corners |

The THD row's I_B1 is integ1's input-node sink current, which core_thd
reads in its own operating point (below), not the IB1 port's current. A
drive of 0.3 x IB1 at tune 0 would be 1.4-2.3x the row's amplitude at the
sign-off corners (the design's 9.1094 uA of IB1 over core_thd's I_B1 of
3.907 to 6.578 uA, `python3 -m batlad core thd`, 2026-12-24). At that drive
the THD row is missed at fast_cold, and at ss, -40 C it exceeds the sink's
whole current and the filter clips. At the row's own drive the THD row is
met at every sign-off corner.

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
IB, each integrator's input-node sink current (i_sink<i>_ua, the mean of
the two halves) and each input node's DC level. It reads device quantities
by name, so it runs on the schematic only.

On the extracted netlist the devices are renumbered and can't be read by
name, but the nets keep their schematic names. `benches/core_sink.inc`,
generated from the design file, holds bench-side copies of integ1's two
input-node sinks and of the two replicas under the output pair at OUTP and
OUTN: each copy is the cell's device, its gate and drain driven by
voltage-controlled sources from the probed nets, its source on the same
rail, so it carries the device's DC current and draws none from the core.
core_ac takes the replicas' current as the output copies' bias in
iout_dc_pct, and core_thd takes the sinks' current as its I_B1. Where the
design has no replica on an output (the fault output_replica_missing), the
copy reads no current and iout_dc_pct fails its row.

`benches/core_thd.sp`, `benches/core_noise.sp` and `benches/core_cm.sp`
are described with their figures below.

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

At the three sign-off corners the cut-off spreads less than on the first
design (18.0 to 19.2 MHz at tune 0 against 15.2 to 24.0). The bias lines'
own devices (`mbr` 4.58/1.4 um against sink units of 1.55/0.22 um) give a
unit current that follows the corner, 14.9 % of IB at typical, 17.9 % at
slow_hot and 10.6 % at fast_cold at tune 0 (core_op below). The model
reads the same shares within 0.2 points of IB. The share follows the
temperature more than the process. At the sign-off corners, which pair
slow with hot and fast with cold, it offsets the devices' own speed. At
the crossings it adds to their spread, as it rises at fast_hot and falls
at slow_cold. There, and between them and the sign-off corners, the core
at its tune ends misses both cut-off rows. f3db_low is missed at
ff, 85 C (fast_hot, tune 0), and f3db_high at ss, -40 C (slow_cold), at
tt, -40 C and at ss, 27 C with cap wcs (tune 1). The core's rows are
judged at the sign-off corners only, and the sizer holds the cut-off there
only (doc/sizer.md), so neither gates these misses. They stand on the rows
f3db_low and f3db_high of `signoff/pending`.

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
one fails CI. core_dc_gain_mismatch misses on both netlists. It was a
stretch row until the locked pending list took a row of its own name,
`lpf3:spec:core_dc_gain_mismatch`; it is now binding, fails in every run
and stands open on that row with its figure (tests/misses.md row 35).

The core's benches of 2026-12-24 added five rows, judged on the extracted
netlist by the `signoff run` of that day (core_ac's iout_dc_pct on its new
basis, above):

| row | where | extracted | bound | kind, verdict |
|---|---|---|---|---|
| core_iout_dc | 3 corners, tune 0 and 1 | 0.0124 % at fast_cold, t1 | -5 to 5 % | binding, met |
| core_thd | 3 corners, tune 0 and 1 | 0.246 % at fast_cold, t0 | at most 1 % | binding, met |
| core_noise | 3 corners, tune 0 and 1 | 9.99 pA/rtHz at slow_hot, t1 | at most 100 | stretch, met |
| core_cm | 3 corners, tune 0 and 1 | -18.18 dB at fast_cold, t0 | at most -14 dB | stretch, met |
| core_offset | typical, 30 samples, tune 0 and 1 | mean less 3 sigma -8.69 uA at t1 | -1 to 1 uA | stretch, missed |

The same run read core_dc_gain_mismatch -6.733 dB at typical, tune 0
(sample 3), 4 of 60 samples outside, and the other rows as in the table
above, to the printed digits. core_thd gates from now on.

The offset row takes the mean of the 30 samples with 3 sigma either side
and holds both ends within 1 uA, as an offset of either sign counts; the
specification's offset row bounds the upper end only. The samples read
-2.36 to 2.20 uA at tune 0 and -8.69 to 8.15 uA at tune 1 (the run's
spec/values.csv, when the row bounded the upper end only), a sigma of
0.760 and 2.805 uA. The model's offset sigma at typical reads 0.819 and
3.03 uA, 1.08x of the extracted samples at both tune ends (a call of
`core.sigmas` on the design file, 2026-12-24, the model of the mismatch
section below). The
row misses at both tune ends, as the model foresaw (case P5 of the review
table), and is a stretch row, as on lpf3.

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

`core_ac`'s iout_dc_pct divided the outputs' DC current by IB x the output
copy's units until 2026-12-24, which is the copies' bias only where the
bias lines copy IB 1:1; on attempt 7's design a unit carries 11-39 % of IB.
It now divides by the replicas' own current, read from their bench-side
copies, 1.95-19.5 uA over the six points of the extracted core, and reads
0.0020-0.0124 % (`signoff sim signoff/lpf3.toml core_ac --at tune=0,1`,
2026-12-24; tests/misses.md row 43).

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

## Monte Carlo score: make mc N=300

`make mc N=...` (`python3 -m batlad mc signoff/lpf3.toml N`) runs each of
the core's rows with samples at its corners and tune points with N
fixed-seed samples on the extracted netlist, and writes the mean, sigma,
worst sample and count outside the row into `build/mc/report.md`. It reads
every sample from signoff's own files of the run and holds its count,
worst value and sigma to signoff's printed lines. A missing, zero or
garbled N stops it before anything runs. It is a score, not part of CI.
The run of 2026-12-24 (`BATLAD_JOBS=4 make mc N=300`, 28 min on 4 cores,
attempt 7's design, before the row core_offset was added) read:

| row | corner | tune | mean | sigma | worst (sample) | outside of 300 |
|---|---|---|---|---|---|---|
| core_dc_gain_mismatch | typical | 0 | -6.198 dB | 0.249 dB | -6.850 dB (35) | 39 |
| core_dc_gain_mismatch | typical | 1 | -6.249 dB | 0.124 dB | -6.564 dB (35) | 6 |
| core_attenuation_mismatch | typical | 0 | 29.45 dB | 1.50 dB | 23.42 dB (79) | 2 |
| core_attenuation_mismatch | typical | 1 | 29.58 dB | 0.694 dB | 27.03 dB (79) | 0 |
| core_f3db_low_mismatch | fast_cold | 0 | 16.50 MHz | 1.76 MHz | 22.87 MHz (235) | 0 |
| core_f3db_high_mismatch | slow_hot | 1 | 57.06 MHz | 1.83 MHz | 49.97 MHz (169) | 1 |

The first 30 samples of the gain at tune 0 are those of CI's run (3
outside, -6.733 dB). Over 300 samples the gain leaves the row in 13 % of
the samples at tune 0 and 2 % at tune 1, and its sigmas, 0.249 and
0.124 dB, lie within 5 % of the model's 0.242 and 0.131 dB. Two rows that
pass on CI's 30 samples miss on 300: the attenuation at tune 0 with two
samples under 24 dB (23.42 dB at sample 79, which is also the lowest at
tune 1), and the tune-1 cut-off at slow_hot with one sample at 49.97 MHz.
A row held at 2.9 sigma passes 30 samples with 90 % probability and may
still miss in a few of 300. The attenuation's tail lies 4.0 sigma under
its mean, further out than a normal spread gives in 300 samples
(tests/misses.md row 53). The fast_cold, tune 0 point, sampled for the
cut-off row, also gives the gain and attenuation there, which no row
judges: 50 of 300 samples leave the gain row (-7.022 dB at worst) and 5
fall under 24 dB of attenuation (18.44 dB at worst), both worse than at
typical.

## Harmonic distortion: core_thd

`benches/core_thd.sp` drives a 1 MHz sine current into INP and the same in
opposite phase into INN, OUTP and OUTN held as in core_ac. The amplitude
on each input is 0.3 x I_B1, I_B1 the DC current of integ1's input-node
sink (its main and feedback units) in the deck's own operating point at
that corner and tune, read from the bench-side copies of the sink (mean of
the two halves) and set by `alter` on the sources' sine vectors. After
2 us the differential output i_outp - i_outn is written on a uniform grid
of 1000 points a period over four whole periods, with ngspice's own
`fourier` of the last period beside it. The bench's post script
(`python3 -m batlad.thd`) reads both files and prints thd_pct, the
harmonics 2 to 9 over the fundamental of the window, hd2_pct, hd3_pct,
aout_ua (the fundamental of i_outp - i_outn) and thd_fourier_pct. It fails
on a missing or garbled file, a grid that is not uniform or holds no
whole number of points a period, and a window past the end of the run. A
window whose last period differs from its first by more than 1e-4 of the
fundamental has not settled, and a window with no fundamental (under 1 pA,
or under half the window's AC power) holds none; both print 1e9 %, which
fails the row. `tests/test_thd.py` holds the code to a pure sine, a sine
with HD2 and HD3 set to 2 % and 0.5 % (read within 1 %), the 9th harmonic
counted and the 10th left out, a window started inside a decay, the
settling bound either side, and each missing or garbled file; it also runs
the deck's own waveform lines in ngspice on behavioural currents of known
harmonics, where the project's THD and ngspice's `fourier` agree within
1 % of each other and of the set 2.062 %.

`python3 -m batlad core thd`, part of `make check-predictions`, runs
core_thd on the extracted core at the three sign-off corners and both tune
ends, and core_op on the schematic at the same points. It holds core_thd's
I_B1 within 5 % of core_op's sink current and the project's THD within 1 %
of ngspice's `fourier` of the same run, and prints the sizer's THD item
beside the bench. The run of 2026-12-24 (`python3 -m batlad core thd
specs/lpf3.toml signoff/lpf3.toml`) read:

| corner | tune | I_B1 uA core_thd / core_op | a_in uA | THD % core_thd | fourier % | model % | model / bench |
|---|---|---|---|---|---|---|---|
| typical | 0 | 5.475 / 5.439 | 1.643 | 0.2344 | 0.2344 | 0.8022 | 3.42 (off by more than 1.5x) |
| typical | 1 | 31.603 / 31.123 | 9.481 | 0.0531 | 0.0531 | 0.5845 | 11.01 (off by more than 1.5x) |
| slow_hot | 0 | 6.578 / 6.538 | 1.974 | 0.2444 | 0.2444 | 0.7781 | 3.18 (off by more than 1.5x) |
| slow_hot | 1 | 38.923 / 38.376 | 11.677 | 0.0585 | 0.0585 | 0.5580 | 9.53 (off by more than 1.5x) |
| fast_cold | 0 | 3.907 / 3.878 | 1.172 | 0.2460 | 0.2460 | 0.8260 | 3.36 (off by more than 1.5x) |
| fast_cold | 1 | 23.003 / 22.623 | 6.901 | 0.0511 | 0.0511 | 0.5902 | 11.55 (off by more than 1.5x) |

I_B1 of the extracted core reads 0.6-1.7 % over the schematic's sink
current, and the two THD figures agree to the printed digits. I_B1 spans
3.9-38.9 uA over the six points, a 10x range, so a drive fixed at one
point would be wrong elsewhere. The row core_thd (at most 1 %, binding)
is met at every point, with at most 0.246 % at (fast_cold, tune 0).

The sizer's THD item is the first integrator alone near its own
unity-gain frequency, gm_o / (2 pi C), driven by 0.3 of its modelled I_B1.
It reads 3.2-3.4x the bench at tune 0 and 9.5-11.6x at tune 1, off by more
than 1.5x at all six points (tests/misses.md row 51). At 1 MHz each of the
three integrators of the ladder carries about half the input, far below
its unity-gain frequency (18-65 MHz in the model), and the distortion
falls with the bias at tune 1, which the item does not model. The item
thus errs on the safe side, and attempt 7's 0.802 % against its 0.8 %
bound was a constraint of the model, not of the circuit.

## Noise and common mode

Two benches give the core's noise and common-mode rows. Both take
core_ac's set-up: the same ideal bias at the tune setting, and OUTP and
OUTN held at the input node's DC level, found by the same two operating
points.

- `benches/core_noise.sp` drives the core from one floating AC current
  source between INN and INP, whose current flows into INP and out of
  INN. Its current is the current on each input, the measure of
  core_thd's amplitude, so core_ac's differential input i_inp - i_inn is
  twice it. Noiseless current-controlled sources turn i_outp - i_outn into
  a voltage. The bench prints in_pa_rthz, ngspice's noise at 10 MHz
  referred to that source, on_pa_rthz, the noise of i_outp - i_outn, and
  h_abs, the same path's gain from an AC run. ngspice refers no noise
  through a zero gain, so a dead core (h_abs under 1e-3) prints
  1e6 pA/rtHz.
- `benches/core_cm.sp` drives 0.5 into each input in phase and prints
  gain_db, the sum of the output currents over the sum of the input
  currents at 10 kHz, as int_cm reads it. It first turns INN's source to
  the opposite phase and reads core_ac's differential gain as h_dm. A
  core that passes no differential signal (h_dm under 1e-3) prints 0 dB.

Both dead-core figures fail their rows on the extracted core with its bias
set to zero (`--at ib_scale=0`, typical, tune 0, 2026-12-24). The rows
core_noise (at most 100 pA/rtHz) and core_cm (at most -14 dB) take the
bounds of the noise and cm_gain rows and are stretch rows, as on lpf3.

The model (`batlad/corenoise.py`) starts from the filter model's operating
points. Each node takes the thermal channel noise of its sinks, its main
and feedback units and the output pairs that arrive at it, both halves;
integ3's second pair goes to the output. The ladder with the real
integrators refers this to the filter model's input, i_inp - i_inn, and
the figure is halved to refer it to the floating source. The common-mode
model is the ideal common-mode graph with each integrator's k of 1.5 and
the predicted taus.

| corner | tune | noise pA/rtHz model / schematic / extracted | model / extracted | cm dB model / schematic / extracted | model / extracted |
|---|---|---|---|---|---|
| typical | 0 | 4.290 / 4.281 / 4.403 | 0.974 | -18.06 / -18.25 / -18.23 | 1.020 |
| typical | 1 | 8.169 / 8.783 / 8.789 | 0.930 | -18.06 / -18.34 / -18.29 | 1.027 |
| slow_hot | 0 | 4.874 / 4.870 / 5.029 | 0.969 | -18.06 / -18.30 / -18.28 | 1.026 |
| slow_hot | 1 | 9.181 / 9.987 / 9.988 | 0.919 | -18.06 / -18.42 / -18.36 | 1.036 |
| fast_cold | 0 | 3.552 / 3.528 / 3.638 | 0.976 | -18.06 / -18.19 / -18.18 | 1.013 |
| fast_cold | 1 | 6.837 / 7.243 / 7.253 | 0.943 | -18.06 / -18.26 / -18.21 | 1.018 |

The bench columns come from `signoff sim signoff/lpf3.toml core_noise
--out build/scratch/noise -j 4`, the same with `--schematic`, and the same
two runs of core_cm (2026-12-24). The model and the extracted columns
again come from `python3 -m batlad corenoise specs/lpf3.toml
signoff/lpf3.toml` (2026-12-24), which runs both benches on the extracted
netlist at each point and writes build/core/noise_cm.md; its bench figures
are those above. Cm ratios are of the linear gains.

- Both rows are met at all six points. The noise reaches 9.99 pA/rtHz at
  (slow_hot, tune 1), a tenth of the bound, and the common-mode gain
  -18.18 dB at (fast_cold, tune 0), 4.2 dB under its bound.
- No point differs between model and bench by more than 1.5x. The noise
  model reads 2.4-3.1 % low at tune 0 and 5.7-8.1 % low at tune 1. It
  takes the channel noise alone. In a scratch call of the same model
  with the tables' flicker term (sfl / f at 10 MHz) added to each device,
  not kept, it read 0.2-3.1 % high. At 10 MHz the sinks' flicker term is
  34-46 % of their channel noise at tune 1 and 9-12 % at tune 0.
- The bench's own reference holds: at every point on_pa_rthz / h_abs
  gives in_pa_rthz within 0.01 %, and `corenoise` fails a run where the
  two differ by more than 1 %.
- The extraction raises the noise by 2.9-3.3 % at tune 0 and by under
  0.2 % at tune 1.
- The ideal graph's common-mode gain is 1/8 (-18.06 dB) at every point.
  The bench reads 0.12-0.30 dB lower on the extracted core. The graph
  leaves out each node's own conductances and the arriving pairs' load,
  which add to the common-mode loss. That cause is reasoned, not measured
  apart.

The hand figure at (typical, tune 0) in `tests/test_corenoise.py` sums
each device's noise PSD from the tables over the unit counts of the design
file, refers it through the ideal ladder's closed-form transfers at
10 MHz and halves it for the floating source. It reads 4.375 pA/rtHz
against the model's 4.290 (the model adds A0 and the cascode pole). With
2qI of each device's current in place of the tables' PSD the hand figure
reads 3.996 pA/rtHz, since the tables put the PMOS units at 1.55x and the
NMOS sinks at 0.85x of 2qI there. The test holds the model within 10 % of
the first and 25 % of the second, so a factor of 2 in the current or in
the PSD fails it (`python3 -m pytest -q tests/test_corenoise.py`,
2026-12-24, 60 passed). The same file holds both benches on the ideal
Butterworth stand-in to a nodal solve of its resistors' noise (within
0.5 %) and its common-mode gain of 1/2.

The benches run without mismatch. The bias lines' noise is common to both
halves and cancels in the differential output only while the halves
match, so the mismatch samples' noise is not known.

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

At the sign-off corners both cut-off rows keep 18-22 % at the reference's
ends, room that the core's own spread takes (the 30-sample rows above). At
fast_cold the tune-0 row is not the tightest corner for this design: the
sizer found typical the fastest at tune 0, and there core_ac reads
19.19 MHz.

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

At the sign-off corners the DC gain with mismatch is the one binding row
the core still misses, on the schematic and extracted alike. Its sigma,
0.27 dB at tune 0, needs to fall to about 0.11 dB for 2.9 sigma to fit
between a centre at -6.19 dB and the row's -6.5 dB. As the units' VT term
dominates at gm/ID 24, that asks for main units of about six times the gate
area, which the sizer found no room for (doc/sizer.md); the design study of
architecture step 7 takes it up. The extraction's 10 % lower cut-off is not
in the sizer yet (tests/misses.md row 47), and the next sizing should take
it; the core's routing area is (row 46). The sizer's THD item reads 3-12x
the measured THD (row 51), so the next sizing, with a THD model of the
filter, gains room there.
