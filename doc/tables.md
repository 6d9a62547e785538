# Device tables and mismatch constants

The sizer chooses devices from tables that Batlad builds from the kit's PSP
models, not from hand formulas. `make tables` runs
`python3 -m batlad tables build specs/lpf3.toml`: one ngspice process per
corner of the spec file, so the models are loaded once per corner, and one
mismatch run per device type. The runs go side by side, one thread each, in
their own folders under `build/tables/`. The tables are built on every
machine and never committed.

## Grid

Every instance of a corner's deck shares one gate, one drain and one source
node, and each VSB value has its own bulk line, so a single DC sweep of VGS
inside VDS covers the whole grid. PMOS devices sit on mirrored nodes and
their quantities are stored as magnitudes.

| axis | values |
|---|---|
| device | `sg13_lv_nmos`, `sg13_lv_pmos`, one finger (`ng=1`) |
| finger width W | 0.5, 1, 2, 4, 8, 16 um |
| length L | 0.13, 0.15, 0.18, 0.22, 0.28, 0.35, 0.45, 0.6, 0.8, 1, 1.3, 1.7, 2.2, 3, 4, 5.5, 7.5, 10 um |
| VSB | 0, 0.3, 0.6, 0.9 V |
| VGS | 0 to 1.2 V in 25 mV steps |
| VDS | 0 to 1.2 V in 50 mV steps |
| corners | typical (tt, 27 C), slow_hot (ss, 85 C), fast_cold (ff, -40 C), and the crossings slow_cold (ss, -40 C) and fast_hot (ff, 85 C) |

Each point keeps PSP's operating-point outputs ids, gm, gds, gmb, cgg, cgs,
cgd, cdd, cgsol, cgdol, cjd, vth, vdss, sid (thermal drain-current noise)
and sfl (flicker noise at 1 Hz). PSP's cgg, cgs, cgd and cdd leave out the
overlap and junction capacitances. The tables add them back, so `cgg_w` is
the whole gate capacitance and `cdd_w` the whole drain capacitance. At
L = 0.13 um the overlaps are three times the intrinsic cgg, and a probe at
W 2 um, L 0.13 um (tt, VGS = VDS = 0.6 V) read 0.74 fF for PSP's cgg against
3.21 fF of gate capacitance in an AC run.

The run `make tables` on this machine took 27.3 s with 8 workers
(2026-12-22, ngspice-45, kit ihp-sg13g2 under `/opt/pdk`), after VSB 0.9 V
was added to the grid; with VSB up to 0.6 V it took 17.5 s with 8 workers
and 81.3 s with `BATLAD_JOBS=2`. Each corner's table is 106 MB. VSB 0.9 V
was added because the cascode's replica and the cascodes sit above 0.6 V at
high bias, and the integrator model then found no operating point where
ngspice finds the devices saturated (doc/sizer.md).

## Look-ups

A look-up takes one finger's W and L in um, VDS and VSB, and either VGS or
gm/ID. Between grid points it interpolates linearly in log W, log L, VSB and
VDS, and along VGS with a cubic spline. Currents, conductances and noise
densities are interpolated as logarithms per width or per current, and
capacitances per width. A gm/ID is found on the strong-inversion side of the
curve's peak. The one extrapolation is the drain current alone under 50 mV
of VDS, taken proportional to VDS so that bias devices in deep triode can be
solved. A gm/ID above the weak-inversion maximum, a gm/ID under the curve's
end at VGS = 1.2 V, a W, L, VSB or VGS outside the grid, a VDS under 50 mV
for any other figure and a corner that was not built are
errors.

```
$ python3 -m batlad tables query nmos typical --w 4 --l 5 --gm-id 5 --vds 0.6
id_w_ua_um = 5.41695
vgs_v = 0.59695
gm_id = 5
gm_gds = 44.6173
ft_ghz = 0.102145
cgg_w_ff_um = 42.2015
vdsat_v = 0.332951
vth_v = 0.198136
gmb_gm = 0.129056
cgd_w_ff_um = 0.664827
cdd_w_ff_um = 0.983487
gamma = 0.796241
sid_w_a2hz_um = 3.57479e-25
sfl_1hz_w_a2hz_um = 4.52589e-20
```

`gamma` is sid / (4 k T gm). The `_w_..._um` figures are per um of width.

## Checks

`python3 -m batlad tables check specs/lpf3.toml` runs in `make check`. At
each sign-off corner it simulates one NMOS and one PMOS at W 3 um, L 0.7 um,
VDS 0.575 V, VSB 0.15 V and VGS 0.5125 V (NMOS) or 0.6125 V (PMOS) directly
in ngspice, off the grid in every coordinate, and compares the look-up with
the operating point and with AC runs at 1 MHz. The AC runs measure the gate,
gate-drain and drain capacitances from the source currents, a second
simulation of the figures that the table builds from operating-point
outputs. The look-up by gm/ID is checked by looking up the direct run's
gm/ID and comparing the VGS it returns.

The worst error of each kind at each corner, over both devices, from the
run of 2026-12-22 (98 of 98 items pass, and two listed misses of the
mismatch fit, below):

| figure | limit | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| ID | 3 % | 0.14 % | 0.19 % | 0.13 % |
| gm/ID | 3 % | 0.45 % | 0.45 % | 0.41 % |
| gm/gds | 10 % | 0.20 % | 0.23 % | 0.14 % |
| gmb/gm | 3 % | 0.17 % | 0.15 % | 0.20 % |
| fT, against gm / (2 pi C_gate of the AC run) | 6 % | 0.82 % | 0.83 % | 0.85 % |
| gate capacitance (AC) | 3 % | 0.97 % | 0.97 % | 0.98 % |
| gate-drain capacitance (AC) | 3 % | 0.09 % | 0.09 % | 0.09 % |
| drain capacitance (AC) | 3 % | 0.17 % | 0.20 % | 0.15 % |
| thermal noise sid | 5 % | 0.03 % | 0.10 % | 0.05 % |
| flicker noise sfl | 5 % | 0.28 % | 0.31 % | 0.32 % |
| vth | 10 mV | 1.0 mV | 1.0 mV | 1.1 mV |
| vdsat | 10 mV | 0.6 mV | 0.6 mV | 0.7 mV |
| VGS found from gm/ID | 10 mV | 1.2 mV | 1.3 mV | 1.1 mV |

### Weak inversion against q/(n k T)

The hand figure is the greatest gm/ID of a long device (W 2 um, L 3 um,
VDS 0.6 V, VSB 0) against 1/(n U_T), with n = 1 + gmb/gm read from the
table where that greatest value lies (same run):

| corner | device | VGS at the peak (V) | table gm/ID (1/V) | n | q/(n k T) (1/V) | difference |
|---|---|---|---|---|---|---|
| typical, 27 C | nmos | 0.05 | 31.70 | 1.147 | 33.71 | -6.0 % |
| slow_hot, 85 C | nmos | 0.025 | 26.54 | 1.161 | 27.91 | -4.9 % |
| fast_cold, -40 C | nmos | 0.075 | 40.63 | 1.134 | 43.91 | -7.5 % |
| typical, 27 C | pmos | 0.175 | 31.95 | 1.201 | 32.20 | -0.8 % |
| slow_hot, 85 C | pmos | 0.175 | 26.37 | 1.218 | 26.61 | -0.9 % |
| fast_cold, -40 C | pmos | 0.2 | 41.72 | 1.181 | 42.14 | -1.0 % |

n from gmb/gm holds only the part of the subthreshold slope that acts
through the body. The kit's NMOS card also sets PSP's interface-state factor
(CTO = 0.055, with a length term), which steepens the slope without a body
term, and its PMOS card sets CTO to about 1e-5. The NMOS therefore reads
5-7.5 % under the hand figure and the PMOS 1 %. The check holds each corner
within 10 % and the ratio of each corner to typical within 3 % (NMOS +1.1 %
and -1.6 %, PMOS -0.1 % and -0.2 %). The interface-state share cancels in the
ratio, while a table built at the wrong temperature (27 C in place of
-40 C) would move both figures by 29 %. The first form of this check held
each corner at 5 % and failed the NMOS at typical and fast_cold; it is
listed in `tests/misses.md`.

## Mismatch constants

One ngspice run per device type on the kit's mismatch library
(`mos_tt_mismatch`, 27 C, seeds 1001 for NMOS and 1002 for PMOS) holds 200
pairs of each of twelve shapes, and three more shapes for the check. Every
instance draws its own W, L, threshold and mobility. At a common bias
(|VGS| 0.8 V, |VDS| 0.1 V) each pair gives dVT from PSP's vth and
dbeta/beta = dID/ID + gm/ID x dVT. The sigma of each is fitted as
sigma^2 = A^2/(WL) + (sW/W)^2 + (sL/L)^2 with non-negative terms, in
relative error, on four areas (0.6, 1.5, 4 and 10 um2) and three aspect
ratios (W/L 0.1, 1 and 30). The constants are pair constants (Pelgrom's
convention). The kit's own one-device parameters, times sqrt(2), are given
beside them for comparison. `python3 -m batlad tables pelgrom` prints them.

| device | A_VT (mV um) | sW VT (mV um) | sL VT (mV um) | A_beta (% um) | sW beta (% um) | sL beta (% um) | kit delvto x sqrt2 (mV um) | kit factuo x sqrt2 (% um) | kit dW x sqrt2 (% um) | kit dL x sqrt2 (% um) |
|---|---|---|---|---|---|---|---|---|---|---|
| nmos | 5.25 | 0.502 | 0.47 | 0.701 | 0.571 | 0.163 | 5.52 | 0.707 | 0.566 | 0.283 |
| pmos | 2.97 | 0.357 | 0.169 | 0.524 | 0.489 | 0.261 | 3.11 | 0.467 | 0.566 | 0.283 |

The fit against each shape (`python3 -m batlad tables note specs/lpf3.toml`,
from the build of 2026-12-22). The three check shapes are outside the fit:
a narrow short 0.3/0.15 um device, a 5/0.7 um one and a wide 8/0.13 um one
at the minimum length. The check holds the fit within 20 % of their
measured sigma:

| device | W (um) | L (um) | W/L | area (um2) | sigma dVT (mV) | fit | sigma dbeta/beta (%) | fit | used |
|---|---|---|---|---|---|---|---|---|---|
| nmos | 0.245 | 2.45 | 0.1 | 0.6 | 6.81 | 7.08 | 2.56 | 2.5 | fit |
| nmos | 0.775 | 0.775 | 1 | 0.601 | 7.2 | 6.83 | 1.24 | 1.19 | fit |
| nmos | 4.245 | 0.14 | 30.3 | 0.594 | 8.12 | 7.59 | 1.23 | 1.48 | fit |
| nmos | 0.385 | 3.875 | 0.0994 | 1.49 | 4.45 | 4.49 | 1.58 | 1.59 | fit |
| nmos | 1.225 | 1.225 | 1 | 1.5 | 4.22 | 4.32 | 0.674 | 0.75 | fit |
| nmos | 6.71 | 0.225 | 29.8 | 1.51 | 4.86 | 4.76 | 1.1 | 0.925 | fit |
| nmos | 0.63 | 6.325 | 0.0996 | 3.98 | 2.76 | 2.75 | 0.95 | 0.972 | fit |
| nmos | 2 | 2 | 1 | 4 | 2.48 | 2.65 | 0.489 | 0.459 | fit |
| nmos | 10.955 | 0.365 | 30 | 4 | 2.88 | 2.92 | 0.728 | 0.57 | fit |
| nmos | 1 | 10 | 0.1 | 10 | 1.84 | 1.74 | 0.619 | 0.613 | fit |
| nmos | 3.16 | 3.16 | 1 | 9.99 | 1.81 | 1.68 | 0.31 | 0.291 | fit |
| nmos | 17.32 | 0.575 | 30.1 | 9.96 | 1.76 | 1.85 | 0.439 | 0.361 | fit |
| nmos | 0.3 | 0.15 | 2 | 0.045 | 25 | 25 | 3.48 | 3.96 | check |
| nmos | 5 | 0.7 | 7.14 | 3.5 | 2.79 | 2.89 | 0.533 | 0.456 | check |
| nmos | 8 | 0.13 | 61.5 | 1.04 | 6.35 | 6.29 | 1.09 | 1.43 | check |
| pmos | 0.245 | 2.45 | 0.1 | 0.6 | 4.2 | 4.1 | 2.13 | 2.11 | fit |
| pmos | 0.775 | 0.775 | 1 | 0.601 | 3.92 | 3.87 | 0.985 | 0.985 | fit |
| pmos | 4.245 | 0.14 | 30.3 | 0.594 | 3.96 | 4.04 | 2.72 | 1.99 | fit |
| pmos | 0.385 | 3.875 | 0.0994 | 1.49 | 2.66 | 2.6 | 1.25 | 1.34 | fit |
| pmos | 1.225 | 1.225 | 1 | 1.5 | 2.47 | 2.45 | 0.609 | 0.623 | fit |
| pmos | 6.71 | 0.225 | 29.8 | 1.51 | 2.51 | 2.53 | 1.28 | 1.24 | fit |
| pmos | 0.63 | 6.325 | 0.0996 | 3.98 | 1.66 | 1.59 | 0.847 | 0.821 | fit |
| pmos | 2 | 2 | 1 | 4 | 1.49 | 1.5 | 0.389 | 0.382 | fit |
| pmos | 10.955 | 0.365 | 30 | 4 | 1.57 | 1.56 | 0.68 | 0.763 | fit |
| pmos | 1 | 10 | 0.1 | 10 | 0.944 | 1 | 0.552 | 0.517 | fit |
| pmos | 3.16 | 3.16 | 1 | 9.99 | 0.935 | 0.948 | 0.244 | 0.242 | fit |
| pmos | 17.32 | 0.575 | 30.1 | 9.96 | 1.01 | 0.987 | 0.489 | 0.484 | fit |
| pmos | 0.3 | 0.15 | 2 | 0.045 | 15.9 | 14.1 | 2.97 | 3.44 | check |
| pmos | 5 | 0.7 | 7.14 | 3.5 | 1.6 | 1.61 | 0.447 | 0.477 | check |
| pmos | 8 | 0.13 | 61.5 | 1.04 | 3.94 | 3.19 | 3.69 | 2.07 | check |

The fit holds dVT within 20 % at every check shape (the PMOS at 8/0.13 um
reads -19.0 %), and dbeta/beta at
0.3/0.15 and 5/0.7 um. At 8/0.13 um it misses dbeta/beta by +31.6 % for the
NMOS and -43.8 % for the PMOS. Among the fit shapes, the PMOS at
4.245/0.14 um reads 2.72 % against 1.99 % from the fit. At the shortest
lengths the (sL/L)^2 term does not follow the kit, and short, wide PMOS
devices match worse in beta than the fit says. Both 8/0.13 um beta items
stay in the check as listed misses (`tests/misses.md`, row 8): they are
printed as MISS and do not fail `make check-tables`.

The check also runs pairs of integ's own units in saturation on the
mismatch library, in `build/tables/check/pair_sat/`, and holds the fit's
sigma of dID/ID within 20 % of theirs (items `pair_sat.*`, doc/models.md,
"Matching of a saturated pair").

## Device figures per corner

ID/W, gm/gds and fT against gm/ID at W 2 um, VDS 0.6 V and VSB 0, at three
lengths (`python3 -m batlad tables note specs/lpf3.toml`, from the build of
2026-12-22):

typical (tt, 27 C), nmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 114 | 45.9 | 13 | 15.1 | 21.8 | 34.2 | 51.6 | 7.51 | 0.599 |
| 10 | 21.7 | 9.68 | 2.73 | 17.9 | 26.3 | 40.1 | 21.4 | 3.62 | 0.287 |
| 15 | 5.61 | 3.14 | 0.913 | 16.3 | 26.3 | 40.7 | 9.04 | 2.07 | 0.172 |
| 20 | 2.05 | 1.23 | 0.361 | 17.3 | 27.3 | 41.8 | 4.7 | 1.31 | 0.115 |

typical (tt, 27 C), pmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 46.9 | 12 | 3.17 | 11.7 | 44.7 | 115 | 25.6 | 1.98 | 0.142 |
| 10 | 10.4 | 2.72 | 0.72 | 16.8 | 85.8 | 227 | 12 | 0.978 | 0.0706 |
| 15 | 3.44 | 0.961 | 0.255 | 19.5 | 121 | 322 | 6.29 | 0.578 | 0.0425 |
| 20 | 1.23 | 0.392 | 0.104 | 22 | 169 | 464 | 3.18 | 0.36 | 0.0274 |

slow_hot (ss, 85 C), nmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 87.9 | 32.3 | 8.75 | 15 | 21.1 | 33.5 | 41.3 | 5.57 | 0.426 |
| 10 | 17.9 | 6.28 | 1.68 | 16.7 | 24 | 37.2 | 18.5 | 2.55 | 0.195 |
| 15 | 4.82 | 1.87 | 0.509 | 15.7 | 23.5 | 36.5 | 8.14 | 1.41 | 0.113 |
| 20 | 1.66 | 0.638 | 0.168 | 17.2 | 25 | 37.5 | 3.97 | 0.809 | 0.0695 |

slow_hot (ss, 85 C), pmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 38.5 | 9.76 | 2.55 | 11.9 | 46.5 | 120 | 21.8 | 1.68 | 0.119 |
| 10 | 8.38 | 2.05 | 0.532 | 17.2 | 93.9 | 250 | 10.1 | 0.787 | 0.0561 |
| 15 | 2.59 | 0.653 | 0.169 | 20.1 | 142 | 387 | 4.97 | 0.434 | 0.0319 |
| 20 | 0.752 | 0.214 | 0.0558 | 23 | 225 | 653 | 2.07 | 0.231 | 0.0181 |

fast_cold (ff, -40 C), nmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 141 | 67.6 | 20.7 | 15.5 | 22.6 | 34.6 | 61.2 | 10.4 | 0.89 |
| 10 | 26.5 | 15.4 | 4.72 | 20.5 | 28.6 | 42.7 | 24.8 | 5.29 | 0.451 |
| 15 | 7.11 | 5.47 | 1.72 | 19 | 29.7 | 44.8 | 10.7 | 3.13 | 0.277 |
| 20 | 2.68 | 2.42 | 0.776 | 18.9 | 30.9 | 46.7 | 5.73 | 2.11 | 0.193 |

fast_cold (ff, -40 C), pmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 61.4 | 15.5 | 4.04 | 11.7 | 42.7 | 110 | 31.9 | 2.43 | 0.172 |
| 10 | 13.6 | 3.76 | 1.01 | 16.4 | 77.6 | 204 | 14.9 | 1.26 | 0.0919 |
| 15 | 4.83 | 1.45 | 0.395 | 18.7 | 102 | 269 | 8.32 | 0.79 | 0.0584 |
| 20 | 2.04 | 0.685 | 0.186 | 20.7 | 130 | 344 | 4.89 | 0.542 | 0.0407 |

slow_cold (ss, -40 C), nmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 120 | 58.8 | 19 | 17.5 | 23.1 | 34.7 | 54.3 | 9.41 | 0.864 |
| 10 | 26.6 | 14.2 | 4.34 | 21.9 | 28.1 | 42 | 25.8 | 5.1 | 0.44 |
| 15 | 8.03 | 5.1 | 1.58 | 21.2 | 28.9 | 43.4 | 12.3 | 3.07 | 0.27 |
| 20 | 3.13 | 2.29 | 0.712 | 20.5 | 29.8 | 44.7 | 6.79 | 2.08 | 0.188 |

slow_cold (ss, -40 C), pmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 51.6 | 15 | 4.1 | 11.2 | 42.7 | 111 | 28.4 | 2.49 | 0.183 |
| 10 | 12.8 | 3.62 | 0.99 | 15.8 | 77.2 | 205 | 14.7 | 1.28 | 0.0948 |
| 15 | 4.96 | 1.41 | 0.381 | 17.9 | 101 | 270 | 8.87 | 0.802 | 0.0595 |
| 20 | 2.34 | 0.668 | 0.179 | 19.8 | 128 | 344 | 5.78 | 0.553 | 0.0412 |

fast_hot (ff, 85 C), nmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 103 | 34.9 | 9.37 | 13.5 | 21.1 | 33.8 | 46.7 | 5.71 | 0.429 |
| 10 | 17.5 | 6.71 | 1.82 | 15.8 | 24.8 | 38.6 | 17.6 | 2.59 | 0.198 |
| 15 | 4.4 | 1.99 | 0.552 | 15.3 | 24.9 | 38.9 | 7.26 | 1.42 | 0.115 |
| 20 | 1.16 | 0.647 | 0.18 | 17.3 | 26.7 | 40.6 | 2.72 | 0.789 | 0.0705 |

fast_hot (ff, 85 C), pmos:

| gm/ID (1/V) | ID/W (uA/um) L=0.13 | ID/W (uA/um) L=0.5 | ID/W (uA/um) L=2 | gm/gds L=0.13 | gm/gds L=0.5 | gm/gds L=2 | fT (GHz) L=0.13 | fT (GHz) L=0.5 | fT (GHz) L=2 |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 47.1 | 10.4 | 2.65 | 12.3 | 46.8 | 120 | 25.4 | 1.7 | 0.117 |
| 10 | 8.92 | 2.2 | 0.569 | 17.7 | 94.6 | 250 | 10.3 | 0.804 | 0.0569 |
| 15 | 2.36 | 0.692 | 0.182 | 20.9 | 144 | 388 | 4.42 | 0.44 | 0.0326 |
| 20 | 0.391 | 0.218 | 0.06 | 24.5 | 235 | 659 | 1.08 | 0.228 | 0.0186 |
