# Review table

Each finding of the design review of the lpf3 plan (R1-R12), and each case
of the second review of the plan (S1, S2), with the test or run that covers
it. "Not covered yet" names the step of the plan (architecture, section 8)
that will cover it; such items also stand in `signoff/pending`.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | gm_half_width must halve int2's output copies `mo`, not the main device | not covered yet: step 6 (`lpf3_core`, fault gm_half_width) | open |
| R2 | k = 1 makes the ladder's common-mode loops singular; k >= 1.5 | not covered yet: step 3 (CM loop model unit test), step 6 (cm bench) | open |
| R3 | V_B must come from a replica of mm/mc at the integrator's own bias | `integ` makes V_B on-cell: `mcr` (replica of `mc`, diode-connected) over `mtr` (long device, gate at V_B), fed from IBIAS (`batlad/circuits.py`); `tests/test_netlist.py` checks that no V_B pin exists and that `mc`, `mfc`, `moc` gates are on the replica's node; int_cm runs on the extracted `integ` at three corners. The op-point check of every signal device in the tuning sweep waits for step 6 | partly |
| R4 | a triode-MOS reference on a tuning voltage can't span the range | not covered yet: step 8 (`lpf3_bias`), step 6 (tuning sweep) | open |
| R5 | power must be held at (ff_cold, tune 1) | not covered yet: steps 3, 4 and 9 | open |
| R6 | the sizer needs a mismatch model for the two mismatch rows | not covered yet: steps 2, 3, 7 | open |
| R7 | THD drive must use the deck's own I_B1 | not covered yet: step 7 | open |
| R8 | the start-up bench must fail a reference stuck at zero | not covered yet: step 8 (fault startup_without_mst1) | open |
| R9 | well_spacing_cut must break a rule that applies there | not covered yet: step 10 | open |
| R10 | area_undercount must be caught at +-3 % (total) and +-2 % (MIM) | not covered yet: step 11 | open |
| R11 | the first issue proves own layout through signoff before the sizer | this issue: `integ` drawn by `batlad/layout/` through signoff's drc, lvs and pex in `make check`; int_cm on the extracted netlist | covered |
| R12 | each fault lands with its part | cmim_plate_open landed with the MIM primitive (`tests/faults/cmim_plate_open.patch`, a `[[fault]]` that must fail lvs); the other faults stand in `signoff/pending` until their parts land | covered for the MIM fault |
| S1 | the tuning DAC is only tested at its end codes and its step size is never set | not built yet: rule written in `docs/plan-notes.md` (every code at every corner, f3db rising with code, largest step stated); case held in the pending rows of `lpf3_bias` and the tuning sweep | open |
| S2 | the `ac` bench's output sources hide a missing output bias current | `integ` carries the PMOS output replicas `mpo`; int_cm prints `iout_dc_ua` on the extracted cell. For `lpf3`: not built yet, rule in `docs/plan-notes.md`; case held in the pending row of `lpf3_core` | partly |
