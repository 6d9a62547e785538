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
