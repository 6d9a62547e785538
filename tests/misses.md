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
