# integ: the differential lossless integrator

The central cell of lpf3, after "A Low Voltage Tunable CMOS Current Mode
Filter", section 3.2 (differential integrator, eq. 3.51 and 3.62-3.66) with
the 3x mirror ratio of eq. 3.90. Circuit and device names:
`batlad/circuits.py`; sizes: `design/lpf3.json` (hand-started for this first
cell, design review R11; the sizer replaces them in a later step).

## Circuit

Per half: main device `mm` (k = 3 unit fingers) with its gate at the
integrating node IN (which is also the input: the port INP or INN) and
`cint` (cap_cmim 20 x 20 um, top plate on IN) to VSS; cascode `mc` at V_B;
cross-coupled feedback copy `mf` (k fingers, gate on the other half's IN,
drain through cascode `mfc` on this half's IN), which cancels mm's loss in
differential mode; output copy `mo` (one finger) with cascode `moc` to OUT,
the gm device (tau = C/gm_o); PMOS bias source `mpa` (2k fingers, L = 2 um)
into IN and PMOS output replica `mpo` (one finger) into OUT, so that OUT
carries signal current only.

Bias: the current into IBIAS flows into `mcr`, a diode-connected replica of
the cascode, over `mtr` (W 2 um, L 4 um, gate at V_B), which holds the
replica's lower node where mm's drain sits in the signal path. The IBIAS
node is therefore V_B, made on the cell from the integrator's own bias
(design review R3). `mcr2`/`mtr2` copy the current into `mpb`, the PMOS
diode that sets the gate line of every PMOS source. No ideal element and no
bias-voltage pin is in the cell; ideal sources live in the bench only.

Unit devices: NMOS W 2 um, L 0.5 um a finger, for the main devices and
copies and, as a separate unit of the same size today, for the cascodes and
their replicas (`unit_c` in the design file); PMOS W 4 um, L 2 um a finger;
IBIAS 10 uA in the benches. The xschem schematic and symbol of integ and an
int_cm testbench are written from the same description into `xschem/`
(`batlad/xschem.py`); `tests/test_xschem.py` netlists the schematic with
xschem and compares it with `cells/integ.spice` in netgen.

Choice of `mtr`'s length: in scratch ngspice runs of the schematic at
10 uA (not kept as a bench), L = 3 um left mm's drain 6-23 mV under its
saturation voltage (PSP's vdss) at the three corners; L = 4 um puts it at
+2 to +31 mV (thinnest at fast_cold) and leaves the cascode `mc` 31-117 mV
above its own (thinnest at slow_hot). `benches/int_op.sp` now prints these
margins (below); no row judges them yet.

## Layout

`batlad/layout/cells.py` draws integ from the same description with the
project's own primitives (`batlad/layout/mos.py`, `mim.py`, `tap.py`; rule
values in `tech.py`): one NMOS row, one PMOS row in a common NWell, nets on
Metal3 tracks in the channels between and below the rows, the two
capacitors beside the rows, a substrate tie strip (VSS) and an N-well tie
strip (VDD). Mirrors are not common-centroid yet and have no dummies
(architecture step 10; `signoff/pending` holds it).

## Extraction

`signoff` extracts `integ` with wire resistance (`parasitics = "rc"` in
`signoff/lpf3.toml`). The run `signoff run signoff/lpf3.toml` (signoff 1.6c,
2026-12-22) gave 94.62 fF and 267 resistors of wiring, a drawn area of
2495.3 um2, and clean drc and lvs (23 devices, 7 ports). All figures below
are from netlists extracted this way.

## Common-mode gain (int_cm)

`benches/int_cm.sp`: common-mode AC current into both inputs, both outputs
held at the input node's own DC level, gain = (i_outp + i_outn) / (i_inp +
i_inn) at 10 kHz. Run: the same `signoff run`:

| corner | gain_db | iout_dc_ua | iout_dm_dc_ua | power_uw | vin_v |
|---|---|---|---|---|---|
| typical (tt, 27 C, cap typ) | -15.60 | -0.0025 | -0.50 | 190.3 | 0.413 |
| slow_hot (ss, 85 C, cap wcs) | -15.62 | -0.0015 | -0.34 | 187.7 | 0.437 |
| fast_cold (ff, -40 C, cap bcs) | -15.59 | -0.0044 | -0.68 | 193.5 | 0.394 |

Row integrator_cm_gain (-15.56 +- 1 dB, eq. 3.90: 1/6) is met at all three
corners; the figures sit 0.03-0.06 dB under 1/6. The reference's own
simulation prints -16.07 dB for the 3x integrator (section 3.2.4, its
common-mode frequency response figure) and -16.17 dB in the text beside
eq. 3.90; these are quoted for comparison only and are never a pass mark.

Row integ_out_dc (the project's own, second review case S2): the common-mode
DC current in each output stays under 0.005 uA at every corner against
+-0.5 uA. With the output replicas `mpo` left out (fault
output_replica_missing, the same run) the outputs carry -9.77 to -10.10 uA
and the row fails, while the common-mode gain is unchanged: -15.619 dB with
and without `mpo` in a scratch ngspice run of int_cm on the schematic at
typical (not kept), where power read 166.7 uW without the replicas against
190.6 uW with them. The gain and a power limit alone would not see the
fault.

Wire resistance moves the input node by 4.5 mV at typical and leaves a
differential DC current of 0.34-0.68 uA in the outputs (3-7 % of the output
copy's 10 uA). On the netlist extracted without resistance (`signoff sim
signoff/lpf3.toml int_cm --corner typical` with the default "c"
extraction, 2026-12-22) and on the schematic it is under 1e-7 uA, so the
halves of the layout differ in their wiring. No row judges it yet; it is
listed in tests/misses.md row 13.

## Differential gain (int_ac)

`benches/int_ac.sp`: differential AC current (0.5 and -0.5) into INP and
INN, both outputs held at V(INP), H = (i_outp - i_outn) / (i_inp - i_inn)
with each output current taken as it leaves the cell. It prints A0 (|H| at
1 kHz), fu (|H| = 1), the phase of H at fu (90 degrees for an ideal
integrator, higher with a finite A0, lower with a parasitic pole) and V(IN).
No row judges it yet. Run: `make crossings` (2026-12-22), on the extracted
netlists:

| corner | kind | a0_db | fu_mhz | phase_fu_deg | vin_v |
|---|---|---|---|---|---|
| typical (tt, 27 C, cap typ) | sign-off | 28.04 | 26.20 | 91.6 | 0.413 |
| slow_hot (ss, 85 C, cap wcs) | sign-off | 26.49 | 20.55 | 92.1 | 0.437 |
| fast_cold (ff, -40 C, cap bcs) | sign-off | 28.69 | 34.10 | 91.4 | 0.394 |
| slow_cold (ss, -40 C, cap wcs) | crossing | 28.45 | 27.57 | 91.6 | 0.494 |
| fast_hot (ff, 85 C, cap bcs) | crossing | 18.18 | 24.50 | 96.4 | 0.333 |

fu spreads 1.66x between slow_hot and fast_cold at a fixed bias current.

## Saturation margins (int_op)

`benches/int_op.sp` prints |VDS| - VDSsat (PSP's vdss) of each signal device
of the INP half at the operating point of int_cm and int_ac. It reads device
quantities by instance name, so it runs on the schematic (`signoff sim
... --schematic`). Run: `make crossings` (2026-12-22), margins in mV:

| corner | kind | mm, mf, mo | mc, mfc, moc | mpa, mpo | vin_v |
|---|---|---|---|---|---|
| typical (tt, 27 C, cap typ) | sign-off | +15.9 | +70.4 | +498.6 | 0.409 |
| slow_hot (ss, 85 C, cap wcs) | sign-off | +30.9 | +31.5 | +439.9 | 0.433 |
| fast_cold (ff, -40 C, cap bcs) | sign-off | +1.8 | +117.2 | +558.3 | 0.389 |
| slow_cold (ss, -40 C, cap wcs) | crossing | +1.2 | +222.8 | +458.7 | 0.489 |
| fast_hot (ff, 85 C, cap bcs) | crossing | +23.0 | -70.6 | +546.4 | 0.332 |

The main devices and their copies share one gate and one drain level, and
so do the three cascodes, so each group reads one margin.

## At the crossing corners (T1)

`make crossings` runs int_ac, int_cm and int_op at every corner of the spec
file. `signoff sim` runs only the limits file's corners, so a crossing corner
is run as the sign-off corner of the same process and capacitor corner at
the crossing's temperature (`--at temp=T`); the report goes to
`build/crossings/report.md`.

At fast_hot (ff, 85 C, cap bcs) V(IN) falls to 0.333 V and A0 drops to
18.2 dB against 26.5-28.7 dB at the sign-off corners, with the phase at fu
at 96.4 degrees. int_cm still reads -15.73 dB there, so the common-mode row
does not show it. The margins show which devices leave saturation: the
cascodes `mc`, `mfc` and `moc`, 70.6 mV into triode, while the main devices
keep 23.0 mV. The cascodes' drain is the input node, and V(IN) is lowest
there. At slow_cold the main devices keep
only 1.2 mV, and at fast_cold 1.8 mV.

The hand-started sizes therefore hold at the three sign-off corners only,
and with little margin at fast_cold. The sizer must keep every signal device
saturated at every corner of the spec file, crossings included; until the
re-sized `integ` does, T1 stays listed in tests/misses.md row 12.

## The integrator model

`batlad/models.py` predicts integ's figures from the device tables of a
corner (`python3 -m batlad predict integ --corner C [--ibias-ua I]`, under
the benches' names).

- Operating point: V_B from the replica (`mcr` over `mtr`), the PMOS gate
  line from `mcr2`/`mtr2` into `mpb`, and the input node where the 2k PMOS
  units balance the k main and k feedback stacks. Each stack is a unit main
  device under its cascode, solved for its middle node. The outputs are held
  at V(IN) as in the benches.
- Small signal: each stack's transconductance into its cascode's drain and
  its output conductance. The differential loss is (k - k_f) Gm plus the
  output conductances on the node, the common-mode loss (k + k_f) Gm plus
  the same. C is the kit's cap_cmim (area and edge terms, cap corner,
  temperature coefficient) plus the gate and drain capacitances on the node.
  H = -Gm_o / (G + sC) / (1 + s/wp), wp the output cascode's source node.
- Saturation margins: |VDS| - VDSsat (PSP's vdss from the tables) of each
  signal device at the operating point.
- Power: IBIAS, the gate line, and the PMOS units of both halves.
- THD: harmonic balance of the two input nodes over one period, with the
  stacks tabulated against gate and drain voltage. The drive is the bench's
  (swing x IBIAS / |H| per side).

## Model against ngspice

`make check-predictions` (in `make check`) runs `python3 -m batlad
predictcheck check`. It compares the model with int_ac and int_cm on the
extracted netlist, and with int_op on the schematic (device quantities are
read by name), at the three sign-off corners and three biases each. The
biases lie inside each corner's saturation window (next section): 9, 10
and 18 uA at typical, 8, 10 and 12 uA at slow_hot, 10, 12 and 28 uA at
fast_cold. THD is compared with int_thd at typical. Limits: fu and power
10 %, V(IN) 20 mV, A0 and common-mode gain 1 dB, each margin 10 mV, the
saturation verdict wherever the measured margin exceeds 10 mV, THD within a
factor of 1.5.

The run of 2026-12-22 (`python3 -m batlad predictcheck check
specs/lpf3.toml signoff/lpf3.toml`, 3 minutes) passed 182 of 184 items,
with 2 listed misses. The largest errors were:

| figure | largest error | where |
|---|---|---|
| fu | +3.1 % | fast_cold, 12 uA |
| power | -0.37 % | fast_cold, 28 uA |
| V(IN) | -11.7 mV | fast_cold, 28 uA |
| A0 | +0.41 dB | fast_cold, 12 uA |
| common-mode gain | -0.03 dB | fast_cold, 10 uA |
| saturation margin | -1.4 mV (mpa) | fast_cold, 10 uA |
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
| the model, typical, slow_hot, fast_cold | -15.62, -15.63, -15.62 |
| int_cm on the extracted integ, same corners | -15.60, -15.62, -15.59 |
| the reference's simulation (section 3.2.4, its figure) | -16.07 |
| the reference's text beside eq. 3.90 | -16.17 |

The model's -15.62 dB has two parts. Gm_o/(2k Gm_m) is exactly 1/6
(-15.563 dB), since the output copy and the main device are equal units at
one bias and one drain voltage. The output conductances on the input node
(PMOS sources and stacks) add 0.05-0.07 dB. The capacitor adds nothing at
10 kHz. The benches agree within 0.03 dB.

The reference's figures sit 0.5-0.6 dB under 1/6, and its k = 1 case
(-6.16 dB against -6.02 dB) 0.14 dB under. Neither part above comes near
that. A 6 % lower gm_o/gm_m would give it, as a mirror scaled by width
rather than by counted units can. In this kit's tables a single 6 um
finger carries 27 % more current per um than a 2 um finger at the same
bias (typical, L 0.5 um, VGS 0.41 V, VDS 0.2 V), which is why integ counts
equal units. The reference does not say how its 3x devices were drawn, and
its process is another, so the cause there is not settled.

## fu against bias

`make integ-study` (`python3 -m batlad predictcheck sweep`, 2026-12-22)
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

The common window of the hand-started sizes is therefore 10-12 uA, which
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
takes about 4.1 to the power 1/0.65, or 9x, in bias current. The hand-started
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

The hand-started integ reads 26.49-28.69 dB at the sign-off corners
(int_ac, `make crossings`), under the floor at every corner. The project's
row on int_ac's A0 (at least 28.7 dB) therefore comes with the sizer's
integ, which must meet it; it cannot stand in `signoff/pending`, which
takes no new rows. In the model at typical the residual loss is 4.8 uS:
3.2 uS from the six cascoded NMOS stacks on each input node (units of
L 0.5 um, gm/gds about 15) and 1.6 uS from the six PMOS sources.
