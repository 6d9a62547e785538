# Listed misses

Cases that fail or are not caught, and weaknesses found by probes or by
reasoning, kept here instead of being dropped. None of them fails CI.

| # | what | found by | state |
|---|---|---|---|
| 1 | integ's saturation margins are printed by `benches/int_op.sp` in `make crossings`, outside CI, and no row judges them; at 10 uA the PMOS integ keeps mm 30.8-50.8 mV and the sinks' cascodes mbc 70.8-313.5 mV above their saturation voltage at the five corners (thinnest at fast_hot and slow_hot) | scratch ngspice runs of the schematic, then `make crossings` (doc/integ.md, 2026-12-23) | open: op-point check of every signal device comes with the tuning sweep (architecture step 6), eq. 3.58 window with the sizer (step 5) |
| 2 | int_cm judges the common-mode gain at 10 kHz only; the common-mode pole (about 6 gm_o / C) and any asymmetry the layout adds at high frequency are not measured | reasoning | open |
| 3 | integ's A0 is judged by the project's row integ_a0 at the three sign-off corners at 10 uA; its unity-gain frequency and its phase at fu are measured by `benches/int_ac.sp` in `make crossings` only, and no row judges them, nor A0 at other biases | reasoning | open: the core's ac bench judges the filter they make (architecture step 6) |
| 4 | the kit's KLayout deck has no rule on Vmim; the MIM primitive spaces and encloses Vmim with the TopVia1 values, which no run checks | a probe layout of the MIM primitive run through the kit's deck (a file the project can't touch) | open |
| 5 | the kit's KLayout deck gave no MIM.e error where the TopMetal1 top plate, held at its 1.64 um minimum width, is wider than a small MIM; whether the rule applies there is not settled | the same probe layout | open |
| 6 | integ's mirrors are single multi-finger devices placed side by side, not common-centroid, no dummies, no guard ring; mismatch is not run on integ | reasoning | open: architecture step 10, mismatch runs step 7 |
| 7 | the weak-inversion hand figure q/(n k T) with n = 1 + gmb/gm, held at 5 % in its first form, failed the NMOS at typical (-6.0 %) and fast_cold (-7.5 %): the kit's NMOS card sets PSP's interface-state factor (CTO = 0.055), which steepens the slope with no body term. The check now holds each corner at 10 % and the ratio between temperatures at 3 % (doc/tables.md). A model that takes n from gmb/gm reads the NMOS slope factor about 6 % low | `python3 -m batlad tables check`, 2026-12-22 | open: the models must take the NMOS slope from the table's gm/ID, not from gmb/gm |
| 8 | the mismatch fit sigma^2 = A^2/(WL) + (sW/W)^2 + (sL/L)^2 misses dbeta/beta at the shortest lengths: the check shape 8/0.13 um reads +31.6 % (NMOS) and -43.8 % (PMOS) against the 20 % limit, listed as misses in `batlad/tablecheck.py` and printed as MISS; among the fit shapes the PMOS at 4.245/0.14 um reads 2.72 % against 1.99 % from the fit | the check shape in `make check-tables`; the fit's own residuals (doc/tables.md) | open: the sizer must keep matched devices off L = 0.13-0.14 um or hold margin there |
| 9 | dbeta/beta is extracted at a drain-source voltage of 0.1 V, in the linear region, while the mirrors work in saturation; the current mismatch of a saturated pair at the sizer's gm/ID was not compared with the fit | reasoning | closed: `make check-tables` runs 200 saturated pairs a point (seed 1003) of integ's PMOS main unit at gm/ID 8 and 20 (drain-source voltage 0.3 V) and of its NMOS sink unit at its operating point, at the design file's sizes, and holds the fit's sqrt((gm/ID sigma_VT)^2 + sigma_beta^2) within 20 % of the measured sigma of dID/ID: on the sized units (2.32/0.32 um, 2.2/0.52 um at 5.137 uA) -3.6 %, -4.4 % and +6.8 %, on the hand-started ones -3.7 %, -4.5 % and +6.6 % (doc/models.md) |
| 10 | the table check compares one off-grid point per device and corner; the interpolation error elsewhere (near L = 0.13 um, deep weak inversion, VSB near 0.6 V) is not measured, and the crossing corners' tables are not compared with ngspice at all | reasoning | open |
| 11 | a table's W, L and VSB values are read from the raw file's title only; a title edited after the run maps the vectors to the wrong sizes without an error (VGS and VDS are compared with the sweep vectors) | a probe of the reader with a changed title | open |
| 12 | T1: at the crossing corner fast_hot (ff, 85 C, cap bcs) the NMOS integ's cascodes mc, mfc and moc are 70.6 mV into triode, V(IN) is 0.333 V and A0 falls to 18.2 dB. The sized PMOS integ keeps every device saturated at slow_cold at both tune ends and at fast_hot at tune 1, but at fast_hot, tune 0 (1.78 uA a unit) its main devices are 1.3 mV into triode (the sizer predicted -2.6 mV at the low end of the reference's range), where A0 is still 33.9 dB | `make crossings` on both forms and `python3 -m batlad crossings ... --ibias` at the tune ends, 2026-12-23 (doc/integ.md) | open: closed when every signal device keeps 10 mV at both crossing corners and both tune ends |
| 13 | with wire resistance in the extraction, the PMOS integ's outputs carry a differential DC current of 0.08-0.20 uA at the five corners (0.8-2 % of the output copy's bias; the NMOS integ 0.34-0.68 uA); without resistance, and on the schematic, the NMOS integ read under 1e-7 uA. The halves of the layout differ in their wiring; no row judges the output offset of integ | `make crossings` on both forms, 2026-12-23; `signoff sim ... int_cm` with the default extraction on the NMOS integ, 2026-12-22 (doc/integ.md) | open: symmetric layout of the halves with the common-centroid mirrors (architecture step 10); the offset row of lpf3 (stretch) when the core lands |
| 14 | the model's THD of the NMOS integ at 1 MHz, typical, 10 uA reads 0.46 % against int_thd's 1.08 % on the schematic and 1.92 % extracted (ratios 0.42 and 0.24, limit a factor of 1.5); at 1 MHz the distortion comes from the residual differential loss, a difference of nearly equal stack currents finer than the tables resolve. Listed in `batlad/predictcheck.py` as the items integ_nmos.typical.ibias10u.f1MHz.* (printed as MISS). On the PMOS integ, whose residual loss is 1.5 uS, the model reads 0.40 % against 0.42 % on the schematic at 1 MHz (ratio 0.94, `make check-predictions`, 2026-12-23). At fast_cold and 25 MHz the model reads 0.23 % against 0.50 % on the schematic (not a judged point) | `python3 -m batlad predictcheck check`, 2026-12-22; a scratch run of the model at fast_cold | open: the THD row is judged on the filter (architecture step 7), whose nodes are loaded by couplings of order gm_o; the model's figure there is compared when the core lands |
| 15 | int_thd sets its drive from the small-signal gain, so each output's fundamental reads 2.81-2.85 uA at 1 MHz against the 3.0 uA meant (compression of 5-6 %); on the extracted netlist 1.0-2.8 % of its THD is second harmonic from the unequal halves (row 13), under 1e-6 % on the schematic | `signoff sim ... int_thd` at the three corners, 2026-12-22 | open: the filter's thd bench (architecture step 7) sets its drive at the input, as the row defines it |
| 16 | the filter model's first sigma of attenuation assumed the main devices' gate settles where their k units carry the bias, with no sink or bias line reaching any tau; the mended model spreads every node current through the common-mode balance and counts the bias lines (doc/models.md). The input noise is not compared with ngspice | a second, independent implementation of the first filter model (not kept) | partly: the core's 30-sample runs at typical compare the sigmas of gain, attenuation, f3db and offset (`make core-study`, 2026-12-23, doc/core.md, row 36); the input noise is compared with core_noise at the three corners and both tune ends on the extracted core, the model 0.92-0.98x of the bench, and with a hand figure at (typical, tune 0) (`python3 -m batlad corenoise`, 2026-12-24, doc/core.md; row 52) |
| 17 | the sized PMOS integ's A0 (31.20-34.49 dB at its design bias at the sign-off corners, 28.70 dB at slow_hot and 28.18 dB at fast_hot at the tune-1 bias) meets the 28.66 dB floor but not the 37.7 dB that 2.9 sigma of gain mismatch asks at a 1 % unit mismatch; at (slow_hot, tune 1) it clears the floor by 0.04 dB, and integ_a0 is judged at the design bias only | `signoff run` and `make crossings` at the tune ends, 2026-12-23 (doc/integ.md) | open: the core's rows judge the filter at both tune ends (architecture step 6) |
| 18 | no design meets specs/lpf3.toml after five attempts (doc/sizer.md). The design taken, attempt 5's best point (PMOS, k = 1.5, 14451 um2), is predicted to miss the DC gain with 2.9 sigma of mismatch at typical (-7.19 to -5.13 dB at tune 0, -6.78 dB at tune 1, against -6.4 to -5.6 with the margins) and saturation at fast_hot, tune 0 (-2.6 mV against 10 mV); a unit pair of its main units matches to 6 % at tune 0, where about 1.4 % is needed | `python3 -m batlad size specs/lpf3.toml --best`, attempts 1 to 5, 2026-12-22 and 2026-12-23 | open: a design decision beyond sizes (doc/sizer.md); the mismatch model is to be compared with the core's 30-sample run first (row 16) |
| 19 | the layout code placed one output pair per half only, so an integ with two output pairs could not be drawn, and the sizer estimated those integrators' area by adding the extra devices' areas | a probe of the area model with k = 4 and two outputs | closed: the layout plan draws one or two output pairs, two-unit copies and lossy feedback in either form; the area model measures the same plan, and `make check-layouts` runs those shapes through drc, lvs and pex (2026-12-23) |
| 20 | the sizer's THD constraint is the first integrator alone near gm_o / (2 pi C) at the spec's swing, not the filter at 1 MHz; its sigma of gain and attenuation are not compared with ngspice; the bias block's area is a stated 3000 um2 | reasoning | partly: the core's 30-sample run compares the sigmas (row 36); open: the thd bench (step 6e), the bias block (step 8) |
| 21 | netgen compares the xschem netlist of integ with the netlist `batlad/netlist.py` writes for the same design entry, at a tolerance of 0.1 % on W and L; a size edit under 0.1 % is not caught (a 0.05 % edit still matches) | `tests/test_xschem.py` | open |
| 22 | the integrator model covered the NMOS form only, so no model figure of the signed-off PMOS integ was compared with ngspice | reasoning | closed: the model solves both forms with or without bias cascodes, and `make check-predictions` compares it with the PMOS integ's schematic (234 of 234 items on 2026-12-23) and with the NMOS cell as before (doc/integ.md) |
| 23 | `make check-layouts` takes the layout generator's six shapes (two output pairs, two-unit copies, lossy feedback, bias cascodes in either form) through drc, lvs and pex only; no bench runs on the shapes other than the lone integ's two forms, so a shape that is drawn and connected right but biased wrong (an output replica of the wrong unit count) is not caught there | reasoning | partly: the core's benches run the filter's three integrators (one and two output pairs, lossy and lossless, two-unit copies) on their schematic and hold their operating points (doc/core.md); their layouts are drawn in the core's and pass drc, lvs and pex there (`signoff run`, 2026-12-23); no bench runs on the other shapes |
| 24 | the hand-started PMOS integ's sink cascode unit and the triode of its line were set once and not swept | `make crossings`, 2026-12-23 | closed: the sizer sizes both (unit_bias_cascode, bias_triode) with every other unit; the sized integ keeps its sinks' cascodes at least 122 mV past their saturation voltage at the five corners and both tune ends (doc/integ.md) |
| 25 | the sizer wrote the whole design file from its result: a found design would have replaced the entries it does not size, `integ_nmos` among them | reading `batlad/sizer.py`'s design writer | closed: the writer keeps every entry it does not size (`tests/test_sizer.py`, the best-point case); design/lpf3.json keeps integ_nmos and reference |
| 26 | the model compares a lone integ whose outputs are held; the load an arriving output pair puts on a filter node (`models.arriving_load`) is checked against int_loss's AC conductance on OUTP of the lone integ at one point (+1.0 %), not on a node of the filter, and the capacitance it adds is not measured | `make check-predictions`, 2026-12-23 | partly: the model with the arriving pairs' load predicts the core's f3db 2.6-4.6 % low and its gain within 0.01 dB at three corners and both tune ends (`make check-predictions`, doc/core.md); the arriving load is not measured apart on a filter node |
| 27 | the saturated-pair items (row 9) are judged at typical only, at three points, at one drain-source voltage for the PMOS unit and at the sizes of the lone integ, which follow the design file; on the hand-started units, at gm/ID 20, the fit read under the measurement at all five seeds tried (1003 to 1007: -1.7 to -12.2 %, -5.6 % on average), so it may read the tune-0 units about 5 % optimistic; a 200-pair sigma scatters by about 5 %, so an error under about 10 % is not resolved | `python3 -m batlad tables check` and the same deck at seeds 1004 to 1007 run outside the check, 2026-12-23 (doc/models.md) | partly: the PMOS points now sit at the design's tune-end unit currents (attempt 7: 1.369 and 7.840 uA, gm/ID 24.5 and 15.5) and the gm spread is compared too, all six items within 7 % (`make check-tables`, 2026-12-23); one seed and typical only still |
| 28 | the bias reference's random part (sigma of its current 0.93-1.37 % over the five corners, 1.09 % at typical) comes from the pair constants fitted at tt, 27 C in the linear region and is used at every corner, while its devices run in weak inversion; no Monte Carlo run of the reference cell compares it, and the tuning DAC's own mismatch, which copies the 1.56 uA up to the integrators' bias, is in no model yet | `python3 -m batlad reference check specs/lpf3.toml`, 2026-12-23; reasoning | open: a mismatch run of the reference and the DAC with the bias block (architecture step 8) |
| 29 | the reference current follows the supply, as its triode's gate sits on the rail: at VDD 1.1 V the model reads -10.1 % at typical, -11.4 % at slow_hot and -8.7 % at fast_cold; the spec holds VDD at 1.2 V at every corner, so no row sees it, and ngspice has not been run at another supply | a scratch run of `reference.solve` at vdd = 1.1 V, 2026-12-23 (not kept) | open: the supply's tolerance is not in the spec; the bias block's bench decides (architecture step 8) |
| 30 | the sizer's design writer knew nothing of the `reference` entry and would have dropped it | reading `batlad/sizer.py`'s design writer | closed as row 25 |
| 31 | the start-up branch is a stated 2 uA in the sizer's power model (`models.STARTUP_BUDGET_A`), not a modelled current, and the reference's ngspice `.op` finds the operating point without a start-up; how the cell leaves its state with no current is not simulated | reasoning; `python3 -m batlad reference check specs/lpf3.toml`, 2026-12-23 | open: Mst1/Mst2 and the startup bench (architecture step 8) |
| 32 | the integrator model reads fu 4-5.5 % low at the sized integ's tune-0 bias (1.78 uA, gm/ID about 17) and, on attempt 4's point at 2.05 uA, 10.2-10.9 % low, past the check's 10 % (its main units' gate capacitance read 22 % over ngspice's there); the sizer's f3db_low at (fast_cold, tune 0) is active at 23.71 MHz against 23.75 with its 5 % margin, so the real filter may reach the row's 25 MHz there | `make check-predictions` and a scratch ngspice run of the device figures, 2026-12-23 | open: on the core at (fast_cold, tune 0) the model reads f3db 22.89 MHz against core_ac's 23.98 MHz (-4.6 %) and the schematic keeps 1.0 MHz under the row at ideal bias (`make core-study`, 2026-12-23, doc/core.md); the model's repair, step 6b |
| 33 | the model's THD of attempt 5's PMOS integ at 1 MHz, typical, 5.137 uA read 0.66 % against int_thd's 0.39 % on the schematic (ratio 1.69, limit a factor of 1.5); at 25 MHz 0.38 % against 0.33 %. On attempt 7's integ (14.94 uA of IB, 3.29 uA a unit), with int_thd driving each output at 0.3 of the unit's current, the ratios read 1.20 (1 MHz) and 1.14 (25 MHz) and pass. int_thd takes the unit's current from the model (`iunit`), as no node of the extracted cell carries it alone, so the bench's amplitude is the model's; a model that misread the unit current would move both sides alike | `make check-predictions`, 2026-12-23 | open: the filter's thd bench with I_B1 read from its own operating point (architecture step 6e) |
| 34 | the benches of integ take its design bias from `benches/integ_bias.inc`, written from design/lpf3.json; `make crossings` and the polarity study on the NMOS cell and the test designs pass their own bias (`--ibias 10u`, `--at ibias=10u`), so a run of those without it measures the NMOS cell at the PMOS integ's bias | reasoning | open |
| 35 | attempt 7's design misses core_dc_gain_mismatch: on the core's schematic 6 of 60 samples fall outside, -6.740 dB at typical, tune 0, sample 6; on its extracted netlist 4 of 60, -6.733 dB at typical, tune 0, sample 3 (attempt 5's design, schematic: 3 of 60, -6.668 dB). The row was a stretch row until the locked pending list took a row of its name; since 2026-12-24 it is binding and open on `lpf3:spec:core_dc_gain_mismatch` with its figure, unchanged in that day's run (-6.733 dB, 4 of 60). The core rows met on the extracted netlist gate | `signoff run`, 2026-12-23, before and after the core's layout, and 2026-12-24 (doc/core.md) | open: the gain's spread needs about 0.11 dB of sigma against 0.27 (architecture step 7) |
| 36 | the mended filter model's sigma of attenuation reads 1.38x (tune 1) and 1.30x (tune 0) of the core's 30 samples at typical on attempt 7's design (1.41x and 1.28x on attempt 5's); gain (0.89x, 0.96x), f3db (1.03x, 1.02x) and offset (0.98x, 0.99x) lie within 30 %. A 30-sample sigma scatters by about 13 %, and both designs read high, so the model errs by about a third on the safe side; the cause is not found (the first model read 0.45x and 0.66x) | `make core-study`, 2026-12-23 (doc/core.md) | open |
| 37 | on attempt 5's design bias-line devices of the core were in triode (`mbcd2` -123.4 mV at slow_hot, tune 1; `mbr` -1.2 mV at fast_cold, tune 0). On attempt 7's design every device that must be saturated is, at the three corners and both tune ends on the schematic, but `mbr` keeps only 9.5 mV at (slow_hot, tune 0) (model 8.9 mV), under the sizer's 10 mV, and the model puts `mbcr` 30.6 mV into triode at the crossing fast_hot, tune 0; no row judges `core_op`'s margins, only `make check-predictions` holds the model to them | `make core-study`, attempt 7's sizer report, 2026-12-23 (doc/core.md, doc/sizer.md) | open: the crossing runs of the core (architecture step 6c) |
| 38 | `core_ac` reads magnitudes only, so an output pair wired the other way at the filter output (integ3's second pair) gives the same figures; the tests show the other four pairs' flips change the response | `tests/test_core_bench.py` (the flipped-pair cases) | open |
| 39 | the core's benches take ideal bias currents, the same at every corner, from sources outside the cell; the bias block's own spread is only applied as a factor on the cut-off rows (doc/core.md), and the tuning between the ends is linear in current by the bench's own choice | reasoning | open: the bias block and the tuning sweep (architecture steps 6d and 8) |
| 40 | attempt 7's bias lines set one unit's current to 11-39 % of IB through devices of other shapes than the units (`mbr` 4.58/1.4 um against sinks of 1.55/0.22 um), a width-and-length ratio whose value follows the corner; the tables' model of it agrees within 0.2 points of IB with `core_op` on the schematic, but how the ratio moves after extraction, at the crossing corners and with the bias block's own current is not measured, and the lines draw more current than the units at tune 0 | reading the design of attempt 7 against `core_op` (`make core-study`, 2026-12-23) | open: the core's extracted runs and crossings (architecture step 6c), the bias block (step 8) |
| 41 | the sizer's searches do not converge: with 19 variables attempt 6 (1976 candidates a pass) took a point whose bias lines mismatch by 34 %, and attempt 7, started from attempt 5's design, a better one; a longer search or another start may find a smaller or better point, and the same seed with another budget gives another design | attempts 6 and 7 (doc/sizer.md) | open |
| 42 | the bias line's sigma is read by forward steps of 1 mV and 1 % on each line device, one at a time: first order, with no cross terms, and the triodes' sensitivity is large (d ln I / dVT about 13 per volt on attempt 5's design), so a line far from linear over its own sigma is misread; the model's f3db sigma agrees with the samples within 3 %, which bounds the error at typical only | reasoning; `make core-study`, 2026-12-23 | open |
| 43 | `core_ac`'s iout_dc_pct, the figure of the row core_iout_dc, divides by IB x the output copy's units, taken as the copies' bias; with attempt 7's bias lines a unit carries 11-39 % of IB, so the figure reads 2.6-9.4x low against the copies' own bias. On the schematic it stays under 0.001 % on either basis. The bench has no node that carries the unit current alone on the extracted cell | reading `benches/core_ac.sp` against attempt 7's `core_op` (unit bias over IB), 2026-12-23 | closed: core_ac now divides by the replicas' own bias, read from bench-side copies of the last integrator's output replicas on their probed gate and drain (benches/core_sink.inc); on the extracted core the row reads 0.0020-0.0124 % at the six points with 1.95-19.5 uA of replica bias (`signoff sim signoff/lpf3.toml core_ac --at tune=0,1`, 2026-12-24) |
| 44 | the sizer holds the cut-off under mismatch at its own fastest and slowest corners, ranked by the ideal ladder at 10 uA a unit; for attempt 7 those are typical and slow_hot, while the core's row core_f3db_low_mismatch is judged at fast_cold. With attempt 7's bias lines the ranking at 10 uA differs from the one at the tune-0 bias, and the model puts f3db + 2.9 sigma at (fast_cold, tune 0) at 25.05 MHz (19.66 MHz, sigma 1.86 MHz, reference at its modelled ratio) against the sizer's 23.75 and the row's 25; the 30 samples on the schematic reach 24.24 MHz | `sizer.Filter` figures and sigmas at each sign-off corner of attempt 7's point, a scratch call, 2026-12-23 | open: the cut-off items under mismatch at every sign-off corner, or the corners ranked at the tune ends' bias, in the next sizing |
| 45 | the core's own wires of each differential pair are drawn to equal lengths, but the extracted wiring capacitance of the ladder's nodes still differs between the halves: INP 89.8 fF against INN 107.5 fF, N2P 141.2 against N2N 136.9, N3P 90.5 against N3N 71.9, OUTP 27.7 against OUTN 26.1; the difference, up to 19 fF or about 5 % of integ1's cint, comes from the integrators' own tracks and what crosses them, which was not broken down | the extracted netlist of the `signoff run` of 2026-12-23, summed by node (doc/core.md) | open: the symmetric layout of the halves with the common-centroid mirrors (architecture step 10) |
| 46 | the sizer's area of the core is its three integrators' boxes summed, 13327 um2 on attempt 7's design, while the drawn core is 17178 um2: the gaps, the rails and the channel (3851 um2, 22 % of the box) are not in the sizer's figure | `make check-area` and `signoff run`, 2026-12-23 (doc/core.md) | closed: the sizer takes the core's box from its plan (`area.core_parts`); on attempt 7's point its area is 20178 um2, the drawn core and the stated bias block (`tests/test_sizer.py`); the sizer was not run again since |
| 47 | the filter model and the sizer leave out the wiring and the devices' drain and source areas: on the extracted core the cut-off reads 9.7-10.4 % under the schematic's at all six points (57.34 MHz against 63.48 at slow_hot, tune 1) and 52.75 MHz against 59.37 for the worst of 30 samples of core_f3db_high_mismatch, so the sizer's 2.9-sigma margin on the tune-1 cut-off is about 10 % thinner than it reckons | `signoff run`, 2026-12-23, before and after the core's layout (doc/core.md) | open: a wiring term in the model's node capacitance, taken from the extracted core |
| 48 | the design key `unit_output` is compared with ngspice on a lone integ with one output pair (`tests/cases/design/pmos_k3_unit_output.json`) and on the core with every integrator's copies halved (`tests/cases/core/lpf3_unit_output.json`); the two-pair case `pmos_k1p5_unit_output` is only drawn and checked by drc, lvs and pex, as the lone integ's benches take one output pair, and the model gives no fu for it | `tests/test_design_unit_output.py`, `make check-layouts`, 2026-12-23 | open |
| 49 | the mismatch terms of output copies of their own size are compared with closed-form figures only, not with ngspice samples | reasoning | open: a 30-sample run of the core with its own copy size |
| 50 | `python3 -m batlad core check` compares gain, f3db, attenuation, peaking, power and the margins; the outputs' DC current and the node levels that an output's DC error shifts are compared only in the fixture test at typical, and the model's first-order node balance reads those shifts about 10 % too large (every integrator's copies halved) | `tests/test_design_unit_output.py`, 2026-12-23 | open |
| 51 | the sizer's THD model (the first integrator alone near gm_o / (2 pi C), driven by 0.3 of its modelled I_B1) reads 3.2-3.4x core_thd at tune 0 and 9.5-11.6x at tune 1 on the extracted core at the three sign-off corners (0.78-0.83 % and 0.56-0.59 % against 0.234-0.246 % and 0.051-0.059 %); all six points are off by more than 1.5x. At 1 MHz each of the three integrators carries about half the input, far below its own unity-gain frequency, which the item does not model, so the item errs on the safe side and binds the sizer where the filter has room | `python3 -m batlad core thd`, 2026-12-24 (doc/core.md) | open: a filter THD model at 1 MHz with each integrator's own swing, compared at six points |
| 52 | the filter model's input noise takes the devices' channel noise alone; it reads 5.7-8.1 % under core_noise at tune 1 and 2.4-3.1 % under at tune 0 on the extracted core. A scratch call with the tables' flicker term added read 0.2-3.1 % high; at 10 MHz the sinks' flicker term is 34-46 % of their channel noise at tune 1. The benches run without mismatch, so the bias lines' noise, which cancels only while the halves match, is not measured under mismatch | `python3 -m batlad corenoise`, 2026-12-24 (doc/core.md) | open |
| 53 | over 300 samples (`make mc N=300`) two core rows that pass CI's 30 samples miss: core_attenuation_mismatch at typical, tune 0, with 2 of 300 under 24 dB (23.42 dB at sample 79, 4.0 sigma under the mean of 29.45 dB, a tail past a normal spread), and core_f3db_high_mismatch at slow_hot, tune 1, with 1 of 300 at 49.97 MHz (sample 169); the gain misses in 39 and 6 of 300. The fast_cold, tune 0 point, run for the cut-off row, gives gain and attenuation there too, which no row judges: 50 of 300 samples outside the gain row (-7.022 dB) and 5 under 24 dB (18.44 dB) | `make mc N=300`, 2026-12-24 (doc/core.md) | open: a score, not a gate; the attenuation's tail is the DC gain study's (its part 2) |
