# lpf3_core: the filter core on its schematic

The core is the leapfrog ladder of "A Low Voltage Tunable CMOS Current Mode
Filter", section 4.2.1, built from the three integrators of the design's
`lpf3` entry (design/lpf3.json, the sizer's best point of attempt 5,
doc/sizer.md). Each integrator is a cell of its own, so that the three can
differ in capacitor, outputs and feedback: `integ1` (lossy, one output
pair, cint 17.3 um), `integ2` (lossless, two output pairs, cint 25.2 um) and
`integ3` (lossy, two output pairs, cint 17.0 um), all in the PMOS form with
k = 1.5 (three main units over two-unit output copies). The netlist,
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
gain of -6.12 to -6.30 dB with a low-pass response at every corner (below).

## Benches

`benches/core_ac.sp` feeds a differential AC current into INP and INN,
holds OUTP and OUTN at the input node's DC level, and feeds each IB port
from an ideal source: the design's current at the tune setting (linear
between the tune ends, 1.7781 and 14.8411 uA), the same at every corner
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
signoff/lpf3.toml`, 2026-12-23); the benches ran on the schematic.

| corner | tune | gain dB model / core_ac | f3db MHz | atten3x dB | peaking dB | power mW |
|---|---|---|---|---|---|---|
| typical | 0 | -6.159 / -6.154 | 18.24 / 18.73 | 30.89 / 30.40 | 0.329 / 0.308 | 0.128 / 0.127 |
| typical | 1 | -6.267 / -6.266 | 69.02 / 71.04 | 31.94 / 31.13 | 0.522 / 0.551 | 1.004 / 1.006 |
| slow_hot | 0 | -6.190 / -6.184 | 14.71 / 15.24 | 30.48 / 30.10 | 0.257 / 0.240 | 0.126 / 0.126 |
| slow_hot | 1 | -6.303 / -6.302 | 56.01 / 57.55 | 31.36 / 30.74 | 0.411 / 0.431 | 0.968 / 0.972 |
| fast_cold | 0 | -6.133 / -6.124 | 22.89 / 23.98 | 31.36 / 30.78 | 0.417 / 0.405 | 0.126 / 0.127 |
| fast_cold | 1 | -6.226 / -6.224 | 86.49 / 89.17 | 32.64 / 31.59 | 0.673 / 0.712 | 1.017 / 1.016 |

The nominal model holds: gain within 0.01 dB, f3db 2.6-4.6 % low (the
integrator model's fu reads low at the tune-0 bias, tests/misses.md row
32), attenuation 0.4-1.1 dB high, peaking within 0.04 dB and power within
1 %. `make check-predictions` holds these figures at the six points, with
limits of 0.5 dB of gain, 15 % of f3db, 3 dB of attenuation, 0.5 dB of
peaking and 10 % of power, each well under a factor of 2 or a swapped
sense (`batlad/core.py`, `tests/test_core.py`).

The power is the core's alone with ideal bias; the bias reference, its
start-up and the tuning DAC come with the bias block. At (fast_cold,
tune 1) the core draws 1.016 mW of the row's 1.2 mW.

## The core's rows on the schematic

The project's rows on `lpf3_core` take the specification's bounds
(signoff/lpf3.toml). The `signoff run` of 2026-12-23 judged them on the
schematic at the three corners, the 30-sample rows with the kit's mismatch
library at fixed seeds:

| row | where | figure | bound | schematic |
|---|---|---|---|---|
| core_dc_gain | 3 corners, tune 0 and 1 | -6.302 to -6.124 dB | -6.5 to -5.5 | met |
| core_f3db_low | 3 corners, tune 0 | 23.98 MHz at fast_cold | at most 25 | met |
| core_f3db_high | 3 corners, tune 1 | 57.55 MHz at slow_hot | at least 50 | met |
| core_attenuation | 3 corners, tune 0 and 1 | 30.10 dB at slow_hot, tune 0 | at least 24 | met |
| core_iout_dc | 3 corners, tune 0 and 1 | under 0.0003 % | -5 to 5 % | met |
| core_dc_gain_mismatch | typical, 30 samples, tune 0 and 1 | -6.668 dB (tune 0, sample 6), 3 of 60 outside | -6.5 to -5.5 | missed |
| core_attenuation_mismatch | typical, 30 samples, tune 0 and 1 | 28.83 dB | at least 24 | met |
| core_f3db_low_mismatch | fast_cold, 30 samples, tune 0 | 29.15 MHz (sample 23), 8 of 30 outside | at most 25 | missed |
| core_f3db_high_mismatch | slow_hot, 30 samples, tune 1 | 55.01 MHz | at least 50 | met |

These rows are `stretch = true` for now: signoff prints each with its
verdict on the schematic, and none of them gates. A row of a cell without
a layout fails until the layout exists and must stand in
`signoff/pending`, and the locked pending list takes no new row, only
narrower ones or 'tool:' rows. The two misses stand in the pending row
`scope:cell:lpf3_core` with their figures, and in tests/misses.md row 35.
When the core is drawn, each row met on its extracted netlist loses
`stretch` and gates.

## Mismatch: model and 30 samples

The model's sigma of gain, attenuation and f3db is first order in each
unit's current mismatch (the fit's gm/ID sigma_VT and sigma_beta at the
unit's bias, doc/models.md) through the ladder's couplings; its offset
counts the output copies against their replicas and each node's sinks
against its stacks. Both columns from the same `make core-study` run, at
typical; the samples' sigma is signoff's over 30 fixed seeds (a sigma from
30 samples scatters by about 13 %).

| tune | figure | model | 30 samples | model / samples |
|---|---|---|---|---|
| 0 | gain_db | 0.356 dB | 0.262 dB | 1.36 |
| 0 | atten3x_db | 0.430 dB | 0.948 dB | 0.45 |
| 0 | f3db_mhz | 0.381 MHz | 1.42 MHz | 0.27 |
| 0 | offset_ua | 0.627 uA | 0.601 uA | 1.04 |
| 1 | gain_db | 0.177 dB | 0.103 dB | 1.72 |
| 1 | atten3x_db | 0.221 dB | 0.334 dB | 0.66 |
| 1 | f3db_mhz | 0.701 MHz | 1.81 MHz | 0.39 |
| 1 | offset_ua | 2.56 uA | 2.42 uA | 1.06 |

Six of the eight model sigmas are off by more than 30 % (tests/misses.md
row 36), as the fourth review foresaw. The gain's sigma reads high because
the model spreads the couplings by the units' current mismatch while the
gain follows their gm, which spreads 0.5-0.7x as much in saturation (P1).
Attenuation and f3db read low because each integrator's own bias line
(single units of `mbr`, `mbcr`, `mbcd`, `mcr`, `mcr2`) sets its unit bias,
and so its tau, and the model leaves those devices out (P2). The offset
agrees within 6 %. Its 3 sigma, 1.8 uA at tune 0 and 7.3 uA at tune 1,
lies far over the 1 uA of the stretch row offset (P5).

## Operating point: core_op at six points

Least margin past vdss in mV over the three integrators and both halves,
from the same `make core-study` run (schematic). `mtr`, `mtr2`, `mbt` and
`mbt2` are the bias lines' triode devices and read negative by design.

| kind | typical t0 | typical t1 | slow_hot t0 | slow_hot t1 | fast_cold t0 | fast_cold t1 |
|---|---|---|---|---|---|---|
| mm, mf, mo | 16.52 | 100.2 | 15.36 | 104.8 | 18.55 | 93.29 |
| mc, mfc, moc | 165.8 | 120.7 | 140.3 | 99.39 | 193.2 | 145.7 |
| mb, mbo | 21.28 | 86.31 | 28.52 | 109.4 | 14.09 | 67.26 |
| mbc, mboc | 511.2 | 214.4 | 457.7 | 122.5 | 577.1 | 319.9 |
| mbcd | 129.9 | 214.1 | 115.3 | 213.2 | 157.0 | 224.9 |
| mbcd2 | 406.2 | **-27.57** | 339.7 | **-123.4** | 487.9 | 106.0 |
| mbcr | 63.45 | 49.89 | 31.93 | 9.104 | 107.7 | 95.43 |
| mbr | 2.621 | 76.95 | 7.392 | 101.4 | **-1.160** | 57.27 |
| mcr | 272.0 | 371.9 | 260.3 | 374.6 | 282.9 | 364.7 |
| mcr2 | 629.0 | 290.6 | 583.7 | 217.4 | 674.8 | 375.5 |
| mtr | -31.66 | -60.10 | -34.69 | -66.01 | -27.52 | -52.15 |
| mtr2 | -30.39 | -60.88 | -33.57 | -67.55 | -26.03 | -52.05 |
| mbt | -21.87 | -24.26 | -20.34 | -18.92 | -23.88 | -29.34 |
| mbt2 | -10.13 | -39.46 | -9.006 | -70.56 | -12.98 | -34.80 |
| unit bias over IB, % | +4.75 | -0.90 | +4.55 | -4.48 | +4.91 | +0.14 |
| input node, V | 0.768 | 0.598 | 0.757 | 0.572 | 0.783 | 0.635 |

Every signal device keeps at least 15 mV at the three corners and both
tune ends. Three bias-line devices do not (P3): `mbcd2`, the sink cascode
that draws V_B's current, is in triode at tune 1 at typical and slow_hot,
and `mbr` is 1.2 mV into triode at (fast_cold, tune 0); tests/misses.md
row 37 holds them until the sizes change. The unit bias sits 4.6-4.9 %
over IB at tune 0 and 4.5 % under it at (slow_hot, tune 1), the same in
the three integrators, so the cut-off follows it and the ratios between
the integrators do not move. The three input nodes sit at one level,
since each node's stacks and sinks balance.

## Cut-off rows at the reference's current

The benches take the design's typical bias at every corner. The bias
reference chosen for the block (doc/models.md) gives 1.0136x of its
typical current at fast_cold and 0.9613x at slow_hot, and 1.0543x and
0.9340x at its 3-sigma ends there. With the core's bias scaled by that
factor (core_ac's `ib_scale`, same `make core-study` run):

| row | corner, tune | bias over design | f3db MHz | margin |
|---|---|---|---|---|
| core_f3db_low | fast_cold, 0 | 1.0136 (modelled ratio) | 24.20 | 0.80 MHz, 3.2 % |
| core_f3db_low | fast_cold, 0 | 1.0543 (3 sigma high) | 24.86 | 0.14 MHz, 0.6 % |
| core_f3db_high | slow_hot, 1 | 0.9613 (modelled ratio) | 56.54 | 6.54 MHz, 13.1 % |
| core_f3db_high | slow_hot, 1 | 0.9340 (3 sigma low) | 55.78 | 5.78 MHz, 11.6 % |

The tune-0 row keeps under 1 MHz at the reference's modelled ratio and
next to nothing at its 3-sigma end, before any mismatch of the core; with
its own mismatch the core already passes 25 MHz in 8 of 30 samples at
ideal bias. The tune-1 row keeps 11-13 %.

## What follows

The mismatch of gain is over-predicted and that of attenuation and f3db
under-predicted, the bias lines leave saturation, and the cut-off at
(fast_cold, tune 0) has no room for the core's own spread. The model is to
be mended on these runs (gm mismatch, the bias lines' devices and their
margins) and the core sized again before it is drawn.
