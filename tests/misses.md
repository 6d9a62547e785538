# Listed misses

Cases that fail or are not caught, and weaknesses found by probes or by
reasoning, kept here instead of being dropped. None of them fails CI.

| # | what | found by | state |
|---|---|---|---|
| 1 | integ's mm sits 2-31 mV above its saturation voltage (thinnest at fast_cold) and mc 31-117 mV above its own (thinnest at slow_hot) at 10 uA; no committed bench checks the saturation of the signal devices | scratch ngspice runs of the schematic (docs/integ.md) | open: op-point check of every signal device comes with the tuning sweep (architecture step 6), eq. 3.58 window with the sizer (step 4) |
| 2 | int_cm judges the common-mode gain at 10 kHz only; the common-mode pole (about 6 gm_o / C) and any asymmetry the layout adds at high frequency are not measured | reasoning | open |
| 3 | integ's differential behaviour (A0, unity-gain frequency, parasitic pole) has no bench yet | reasoning | open: int_ac bench, architecture step 4 |
| 4 | the kit's KLayout deck has no rule on Vmim; the MIM primitive spaces and encloses Vmim with the TopVia1 values, which no run checks | a probe layout of the MIM primitive run through the kit's deck (a file the project can't touch) | open |
| 5 | the kit's KLayout deck gave no MIM.e error where the TopMetal1 top plate, held at its 1.64 um minimum width, is wider than a small MIM; whether the rule applies there is not settled | the same probe layout | open |
| 6 | integ's mirrors are single multi-finger devices placed side by side, not common-centroid, no dummies, no guard ring; mismatch is not run on integ | reasoning | open: architecture step 10, mismatch runs step 7 |
| 7 | the weak-inversion hand figure q/(n k T) with n = 1 + gmb/gm, held at 5 % in its first form, failed the NMOS at typical (-6.0 %) and fast_cold (-7.5 %): the kit's NMOS card sets PSP's interface-state factor (CTO = 0.055), which steepens the slope with no body term. The check now holds each corner at 10 % and the ratio between temperatures at 3 % (docs/tables.md). A model that takes n from gmb/gm reads the NMOS slope factor about 6 % low | `python3 -m batlad tables check`, 2026-12-22 | open: the models must take the NMOS slope from the table's gm/ID, not from gmb/gm |
| 8 | the mismatch fit sigma^2 = A^2/(WL) + (sW/W)^2 + (sL/L)^2 misses dbeta/beta at the shortest lengths: the check shape 8/0.13 um reads +31.6 % (NMOS) and -43.8 % (PMOS) against the 20 % limit, listed as misses in `batlad/tablecheck.py` and printed as MISS; among the fit shapes the PMOS at 4.245/0.14 um reads 2.72 % against 1.99 % from the fit | the check shape in `make check-tables`; the fit's own residuals (docs/tables.md) | open: the sizer must keep matched devices off L = 0.13-0.14 um or hold margin there |
| 9 | dbeta/beta is extracted at a drain-source voltage of 0.1 V, in the linear region, while the mirrors work in saturation; the current mismatch of a saturated pair at the sizer's gm/ID is not compared with the fit | reasoning | open: sigma of gain against the 30-sample run when the core lands |
| 10 | the table check compares one off-grid point per device and corner; the interpolation error elsewhere (near L = 0.13 um, deep weak inversion, VSB near 0.6 V) is not measured, and the crossing corners' tables are not compared with ngspice at all | reasoning | open |
| 11 | a table's W, L and VSB values are read from the raw file's title only; a title edited after the run maps the vectors to the wrong sizes without an error (VGS and VDS are compared with the sweep vectors) | a probe of the reader with a changed title | open |
