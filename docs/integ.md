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

Unit devices: NMOS W 2 um, L 0.5 um a finger; PMOS W 4 um, L 2 um a
finger; IBIAS 10 uA in the benches.

Choice of `mtr`'s length: in scratch ngspice runs of the schematic at
10 uA (not kept as a bench), L = 3 um left mm's drain 6-23 mV under its
saturation voltage (PSP's vdss) at the three corners; L = 4 um puts it at
+2 to +31 mV (thinnest at fast_cold) and leaves the cascode `mc` 31-117 mV
above its own (thinnest at slow_hot). No committed bench checks them yet (the
op-point check of every signal device comes with the tuning sweep,
architecture step 6, and the window of eq. 3.58 with the sizer).

## Layout

`batlad/layout/cells.py` draws integ from the same description with the
project's own primitives (`batlad/layout/mos.py`, `mim.py`, `tap.py`; rule
values in `tech.py`): one NMOS row, one PMOS row in a common NWell, nets on
Metal3 tracks in the channels between and below the rows, the two
capacitors beside the rows, a substrate tie strip (VSS) and an N-well tie
strip (VDD). Mirrors are not common-centroid yet and have no dummies
(architecture step 10; `signoff/pending` holds it).

## Common-mode gain (int_cm)

`benches/int_cm.sp`: common-mode AC current into both inputs, both outputs
held at the input node's own DC level, gain = (i_outp + i_outn) / (i_inp +
i_inn) at 10 kHz. Run: `make check` (signoff 1.6c, `signoff run
signoff/lpf3.toml`, 2026-12-22), on the netlist extracted by signoff from
`build/gds/integ.gds`:

| corner | gain_db | iout_dc_ua | power_uw | vin_v |
|---|---|---|---|---|
| typical (tt, 27 C) | -15.62 | 1.1e-06 | 190.6 | 0.409 |
| slow_hot (ss, 85 C, cap wcs) | -15.63 | 4.4e-07 | 187.9 | 0.433 |
| fast_cold (ff, -40 C, cap bcs) | -15.61 | 2.2e-06 | 193.7 | 0.389 |

Row integrator_cm_gain (-15.56 +- 1 dB, eq. 3.90: 1/6) is met at all three
corners; the figures sit 0.05-0.07 dB under 1/6. The reference's own
simulation prints -16.07 dB for the 3x integrator (section 3.2.4, its
common-mode frequency response figure) and -16.17 dB in the text beside
eq. 3.90; these are quoted for comparison only and are never a pass mark.

Row integ_out_dc (the project's own, second review case S2): the DC current
in each output stays under 3e-6 uA at every corner against +-0.5 uA. With
the output replicas `mpo` left out (fault output_replica_missing, the same
`make check` run) the outputs carry -9.77 to -10.10 uA and the row fails,
while the common-mode gain is unchanged: -15.619 dB with and without
`mpo` in a scratch ngspice run of int_cm on the schematic at typical (not
kept), where power read 166.7 uW without the replicas against 190.6 uW
with them. The gain and a power limit alone would not see the fault.
