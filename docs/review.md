# Review table

Each finding of the design review of the lpf3 plan (R1-R12), each case
of the second review of the plan (S1, S2: cases 1 and 2 of that review, in
our words), and the findings of the review of the sizing engine (U1-U6, as
their parts land), with the test or run that covers it. "Not covered yet" names
the step of the plan (architecture, section 8) that will cover it; such
items also stand in `signoff/pending`.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | gm_half_width must halve int2's output copies `mo`, not the main device | not covered yet: step 6 (`lpf3_core`, fault gm_half_width) | open |
| R2 | k = 1 makes the ladder's common-mode loops singular; k >= 1.5 | not covered yet: step 3 (CM loop model unit test), step 6 (cm bench) | open |
| R3 | V_B must come from a replica of mm/mc at the integrator's own bias | `integ` makes V_B on the cell: `mcr` (diode-connected replica of `mc`) over `mtr` (gate at V_B), fed from IBIAS (`batlad/circuits.py`, docs/integ.md); `tests/test_netlist.py::test_ports_and_counts` (no V_B pin, no ideal element) and `::test_connections` (every cascode gate on the replica's node); int_cm on the extracted `integ` at three corners in `make check`. Not yet: the model test of the eq. 3.58 window (step 4) and the op-point check of every signal device (step 6); tests/misses.md row 1 | partly |
| R4 | a triode-MOS reference on a tuning voltage can't span the range | not covered yet: step 8 (`lpf3_bias`), step 6 (tuning sweep) | open |
| R5 | power must be held at (ff_cold, tune 1) | not covered yet: steps 3, 4 and 9 | open |
| R6 | the sizer needs a mismatch model for the two mismatch rows | not covered yet: steps 2, 3, 7 | open |
| R7 | THD drive must use the deck's own I_B1 | not covered yet: step 7 | open |
| R8 | the start-up bench must fail a reference stuck at zero | not covered yet: step 8 (fault startup_without_mst1) | open |
| R9 | well_spacing_cut must break a rule that applies there | not covered yet: step 10 | open |
| R10 | area_undercount must be caught at +-3 % (total) and +-2 % (MIM) | not covered yet: step 11 | open |
| R11 | the first issue proves own layout through signoff before the sizer | this issue: `integ` drawn by `batlad/layout/` through signoff's drc, lvs and pex in `make check`; int_cm on the extracted netlist | covered |
| R12 | each fault lands with its part | cmim_plate_open landed with the MIM primitive (`tests/faults/cmim_plate_open.patch`; its `[[fault]]` is caught by lvs in `make check`: "port INP lacks 1 cap_cmim top plate"); output_replica_missing landed with integ's output replicas (caught by spec:integ_out_dc); the specification's other faults stand in `signoff/pending` until their parts land | covered for the parts built |
| S1 | the tuning DAC is only tested at its end codes, and neither its step size nor its bit count is set: a DAC with two weight lines swapped passes every row, and area alone picks a 1-bit DAC | the DAC is not built yet, so nothing was simulated; the case holds for the plan by reasoning (every row is judged at tune 0 and 1 only). Rule in `docs/parts.md`: stated bit count and largest f3db step, `ac` on `lpf3` with its real bias at every code and corner, f3db rising with the code, the swapped-line DAC kept as a planted case; held in the pending rows scope:cell:lpf3_bias and scope:bench:tuning_sweep | open |
| S2 | the `ac` bench's output-holding sources supply any DC the outputs lack, so missing output replicas go unseen and even help power and area | held: a scratch int_cm run of `integ` on the schematic at typical without the replicas `mpo` gave the same common-mode gain (-15.619 dB), 24 uW less power and -9.92 uA in each output source (docs/integ.md). For `integ`: int_cm prints `iout_dc_ua`, the project's row integ_out_dc bounds it to +-0.5 uA (5 % of the output copy's bias), and fault output_replica_missing fails that row in `make check`. For `lpf3`: rule in `docs/parts.md`, held in the pending row scope:cell:lpf3_core | covered for integ; open for lpf3 |
| U1 | mismatch constants fitted on gate area alone miss the kit's fixed W and L sigmas | the fit sigma^2 = A^2/(WL) + (sW/W)^2 + (sL/L)^2 for dVT and dbeta/beta on four areas (0.6-10 um2) and three aspect ratios (W/L 0.1, 1, 30), 200 pairs a shape (`batlad/mismatch.py`, docs/tables.md); the models take W and L (`mismatch.sigma_vt_mv`, `sigma_beta_pct`). `make check-tables` holds the fit within 20 % of the measured sigma at 0.3/0.15 um and 5/0.7 um, shapes outside the fit; at 8/0.13 um the beta fit misses by +31.6 % (NMOS) and -43.8 % (PMOS), listed in tests/misses.md row 8. Tests: `tests/test_mismatch.py` | covered, with the miss at L = 0.13 um listed |
| U6 | the spec reader rejected its own crossing corners | the bad case is a locked corner missing from the spec file (`tests/cases/spec/locked_corner_missing.toml`, and `locked_corner_changed.toml`); the crossing corners slow_cold and fast_hot of `specs/lpf3.toml` need no limits row and load (`tests/test_spec.py`) | covered |
