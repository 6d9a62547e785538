Design review table
===================

Each finding of the design review of the lpf3 plan (R1-R12), each case of
its second review (S1 and S2, in our words), the crossing-corner findings
T1 and T2, each finding of the review of the sizing engine (U1-U6), of the
review of the signal path in PMOS (V1-V5), of the review of the filter core
(W1-W4, P1-P5) and of the review of the core's benches, its tuning and the
DC gain study (X1-X7), with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Where that test
belongs to a later step of the plan (architecture, section 8), the row
names the step, and the item also stands in ``signoff/pending``.

Severity:

- high: left alone, a row, fault or check passes on a design that fails the
  specification, or the block cannot meet it;
- medium: a figure or check is off by a margin, or a check cannot be made as
  planned, without hiding a failing design;
- low: the order or size of the work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, state
   * - R1
     - gm_half_width halving the main device ``mm`` of int2 leaves the
       feedback copies stronger; int2's loss goes negative and the ideal
       ladder still gives 31.6 dB attenuation, so the fault is not caught.
     - high
     - The patch halves int2's output copies ``mo`` (tau = C/gm_o), which
       doubles tau2 (22.2 dB ideal, 1.8 dB under the row).
     - Open: the fault's run on the extracted core at all corners and both
       tune ends, step 6.
   * - R2
     - k = 1 makes the ladder's common-mode DC loops singular (determinant
       2k - 2/(2k - 1) = 0).
     - high
     - k >= 1.5, chosen by the sizer with the loop's determinant as a
       constraint.
     - Partly: the common-mode loop model gives -18.06, -29.54 and -42.92 dB
       at k = 1.5, 2 and 3 and refuses k = 1 (``tests/test_filtermodel.py``,
       doc/models.md); the sizer searches k of 2 to 4 and holds the loop's
       leading minors positive (doc/sizer.md). Open: the cm bench on the
       extracted core (step 6).
   * - R3
     - Nothing makes V_B, and one fixed V_B cannot hold the bias window of
       eq. 3.58 over the tuning range.
     - high
     - ``integ`` makes V_B on the cell from its own bias: ``mcr``, a
       diode-connected replica of ``mc``, over ``mtr`` with its gate at V_B
       (``batlad/circuits.py``, doc/integ.md). The window of eq. 3.58
       becomes a sizer constraint at every corner of the spec file.
     - Partly: ``tests/test_netlist.py`` (no V_B pin, no ideal element,
       every cascode gate on the replica's node); int_cm on the extracted
       ``integ`` in ``make check``; the model's saturation margins against
       the schematic's at three corners and three biases each in
       ``make check-predictions`` (largest error 1.4 mV, no verdict
       differs) and ``make crossings``. Open: the window as a sizer
       constraint (step 5), the op-point check in the tuning sweep (step 6);
       tests/misses.md rows 1, 12 and 17.
   * - R4
     - A triode-MOS reference on a tuning voltage cannot span the tuning
       range with one map (2.06-2.33x conductance spread).
     - high
     - Tuning by a current ratio under a code, from a reference of about
       1.4x spread.
     - Open: ``lpf3_bias`` (step 8) and the tuning sweep bench at every
       corner (step 6).
   * - R5
     - Power budgeted at 50 MHz while the row is judged at fast_cold,
       tune 1, where the fast corner runs 2-2.5x higher.
     - high
     - Per-corner reference model; power held at (fast_cold, tune 1); k a
       sizer variable.
     - Partly: power predicted against int_cm at nine bias points within
       0.4 % (``make check-predictions``); the bias model's spread at the four
       extremes (doc/models.md); the sizer holds power at every sign-off
       corner and both tune ends with the spread (doc/sizer.md). Open:
       against the ac bench at every corner and both tune ends (step 9).
   * - R6
     - The area-only sizer had no mismatch model while two binding rows are
       30-sample mismatch rows.
     - high
     - Pelgrom constants from fixed-seed runs on the kit's mismatch library
       (``batlad/mismatch.py``); the models predict sigma of gain,
       attenuation and offset; the sizer holds the rows at 2.9 sigma or
       more.
     - Partly: the constants and their check in ``make check-tables``
       (doc/tables.md); sigma of gain, attenuation and offset in the filter
       model (doc/models.md). Open: predicted sigma against the 30-sample
       run within a factor of 2 (step 7); tests/misses.md row 16.
   * - R7
     - The THD input used the typical bias at every corner, so THD reads
       1.3-1.6x high or 0.55-0.8x low.
     - medium
     - The deck finds I_B1 in its own operating point and sets the
       amplitude with ``alterparam``.
     - Open: the thd bench and its measurement check (step 7).
   * - R8
     - The start-up bench passes a reference stuck at zero current.
     - high
     - The deck prints the run's length when the final supply current is
       under half the design's typical one; own fault
       startup_without_mst1.
     - Open: the fault must fail spec:startup (step 8).
   * - R9
     - well_spacing_cut may pass DRC: between wells of one net the
       applicable rule is NW.b (0.62 um), not NW.b1.
     - medium
     - The patch brings a well closer than the rule that applies there; the
       recorded run names the rule that fires.
     - Open: the fault's run (step 10).
   * - R10
     - area_undercount hides in a +-10 % bounding-box tolerance.
     - high
     - Total model area against the measured block within +-3 %, MIM area
       within +-2 %, enclosure and spacing modelled.
     - Partly: ``batlad/area.py`` models the box of integ from the layout's
       own rule constants and placement; on four drawn size sets it equals
       the drawn box and MIM plate area exactly (``tests/test_area.py``,
       which also holds cases just past 3 % in both directions);
       ``make check-area`` in CI compares it with signoff's
       ``integ.area_um2``. Open: the whole block's box and the fault
       area_undercount (step 11).
   * - R11
     - The order of work started with layout, not the sizing engine.
     - low
     - Kept on purpose for the first issue only, to prove own layout
       through signoff in CI; from the second issue the statement's order
       holds and the tool re-sizes ``integ``.
     - Covered: ``integ`` through drc, lvs and pex in ``make check``. The
       sizer's ``integ`` replaces the hand-started one in step 5.
   * - R12
     - All faults sat in one late step.
     - low
     - Each fault lands with its part.
     - Covered for the parts built: cmim_plate_open (caught by lvs) and
       output_replica_missing (caught by spec:integ_out_dc) in
       ``make check``; the other faults stand in ``signoff/pending``.
   * - S1
     - The tuning DAC is tested at its end codes only, with no step size or
       bit count: a DAC with two weight lines swapped passes every row, and
       area alone picks a 1-bit DAC.
     - high
     - Nothing was simulated, as the DAC is not built; the case holds by
       reasoning (every row is judged at tune 0 and 1 only). Rule in
       doc/parts.md: stated bit count and largest f3db step, ``ac`` at every
       code and corner, f3db rising with the code, the swapped-line DAC kept
       as a planted case.
     - Open: pending rows scope:cell:lpf3_bias and scope:bench:tuning_sweep
       (steps 6 and 8).
   * - S2
     - The ac bench's output-holding sources supply any DC the outputs lack,
       so missing output replicas go unseen and even save power and area.
     - high
     - int_cm prints ``iout_dc_ua``; the project's row integ_out_dc bounds it
       to +-0.5 uA; rule in doc/parts.md for ``lpf3``.
     - Covered for ``integ``: fault output_replica_missing fails
       integ_out_dc in ``make check`` (doc/integ.md). For ``lpf3_core`` the
       gating row core_iout_dc holds the outputs' DC within 5 % of the
       replicas' own bias, read from their bench-side copies: 0.0124 % at
       worst on the extracted core (``signoff run``, 2026-12-24); a core
       whose replicas are missing reads no copy current and fails it
       (``tests/test_core_bench.py``). Open for the whole ``lpf3``: pending
       row scope:cell:lpf3.
   * - T1
     - At the crossing corner fast_hot (ff, 85 C, cap bcs) the NMOS
       ``integ`` loses its gain: ``make crossings`` (2026-12-22) read V(IN)
       0.333 V, A0 18.2 dB and a phase at fu of 96.4 degrees against
       26.5-28.7 dB and 91.4-92.1 degrees at the sign-off corners, while
       int_cm still read -15.73 dB. The margins of the same run place it in
       the cascodes ``mc``, ``mfc`` and ``moc`` (70.6 mV into triode); the
       main devices keep 23.0 mV there but only 1.2 mV at slow_cold. The
       sign-off corners alone do not show it.
     - high
     - The signal path moved to PMOS (V1-V5). The sizer holds the
       saturation margin of every signal device at every corner of the spec
       file, crossings included.
     - Partly: ``make crossings`` (2026-12-23) reproduces T1 on the NMOS
       cell. The sizer holds every margin at the crossings too; its best
       point (doc/sizer.md, attempt 5) still misses fast_hot at tune 0,
       and the sized PMOS ``integ`` run there reads its main devices 1.3 mV
       into triode (A0 33.9 dB), every device saturated elsewhere at both
       tune ends (doc/integ.md). Open (tests/misses.md row 12).
   * - T2
     - The core misses f3db_low at ff, 85 C and f3db_high at ss, -40 C,
       where the bias lines' share adds to the devices' spread.
     - high
     - None yet, listed in ``signoff/pending``.
     - Open: the tuning sweep at every corner, step 6e.
   * - U1
     - Mismatch constants fitted on gate area alone miss the kit's fixed W
       and L sigmas; a sizer picking 8/0.13 um holds 1.5 sigma where it
       claims 3.
     - high
     - Fit sigma^2 = A^2/(WL) + (sW/W)^2 + (sL/L)^2 on four areas and three
       aspect ratios, 200 pairs a shape; the models take W and L.
     - Covered, with a listed miss: ``make check-tables`` holds the fit
       within 20 % at 0.3/0.15 um and 5/0.7 um, shapes outside the fit; at
       8/0.13 um the beta fit misses by +31.6 % (NMOS) and -43.8 % (PMOS),
       tests/misses.md row 8. ``tests/test_mismatch.py``.
   * - U2
     - The per-corner reference model was dropped: a design with power at
       1.14 mW draws about 1.35 mW at (fast_cold, tune 1) with a 1.4x
       reference spread, and f3db sized to 52.5 MHz reads 45-48 MHz at
       (slow_hot, tune 1).
     - high
     - A bias model with the stated 1.4x spread in the worse direction at
       each of the four extremes, named in pending until step 8 replaces
       it; the bias block's current counted in power.
     - Partly: the bias model (``models.reference_factor``, doc/models.md)
       with its tests; the pending row scope:cell:lpf3_bias names the spread;
       the sizer applies it at the four extremes and its report lists every
       row there (doc/sizer.md). Open: f3db and power against the tuning
       bench when the core lands (step 6).
   * - U3
     - Saturation margins cannot be compared as drafted: devices of the
       extracted netlist are renumbered, and a 30 mV tolerance is as wide as
       the margins.
     - medium
     - Margins read with ``signoff sim --schematic``; verdicts agree
       wherever the margin exceeds 10 mV, margins within 10 mV, at biases
       inside the window.
     - Covered: ``make check-predictions`` reads the margins with ``signoff
       sim ... --schematic`` (int_op) at three corners and three biases
       inside each window, holds each margin within 10 mV and each verdict
       where the margin exceeds 10 mV; run of 2026-12-22: largest error
       1.4 mV, none of 63 verdicts differs (doc/integ.md).
   * - U4
     - The area check as a pytest test reads no report: pytest runs before
       ``signoff run``, which empties its build folder.
     - medium
     - ``make check-area`` after ``signoff run``, called by ``.ci/run``; a
       missing report or figure fails.
     - Covered: ``make check-area`` runs after ``make check`` in
       ``.ci/run`` and reads the report signoff left; a missing report,
       figure or design fails; its logic is tested on small report files in
       ``tests/cases/area/`` (``tests/test_area.py``).
   * - U5
     - The sizer constrains rows that no model checks (sigma of
       attenuation, THD).
     - medium
     - sigma(atten3x) and a THD estimate in the models; THD against a
       transient FFT of ``integ`` within 1.5x; the core-level comparisons
       named in pending.
     - Partly: the THD model against int_thd at typical within 1.5x in
       ``make check-predictions`` (0.85 on the schematic, 0.68 extracted, at
       25 MHz); at 1 MHz it misses (tests/misses.md row 14). Open:
       sigma(atten3x) against the 30-sample run (step 7).
   * - U6
     - The spec reader rejected its own spec file, whose crossing corners
       have no limits row.
     - low
     - The bad case is a locked corner missing from the spec file; crossing
       corners need no limits row.
     - Covered: ``tests/cases/spec/locked_corner_missing.toml`` and
       ``locked_corner_changed.toml`` fail, ``specs/lpf3.toml`` loads
       (``tests/test_spec.py``).
   * - V1
     - Flipping the signal path to PMOS moves the node's loss into plain
       NMOS sinks: the probe's PMOS integ read A0 14-17 dB against 26-29 dB
       for the NMOS form, the sinks' gds being ten times the PMOS sources'.
     - high
     - Cascoded sinks and output replicas, their cascode line made on the
       cell from its own bias like V_B (``batlad/circuits.py``); the
       project's row integ_a0 holds A0 at 28.66 dB or more.
     - Covered: ``make polarity-study`` (2026-12-23, typical, 10 uA,
       extracted) reads 35.33 dB (PMOS, cascoded sinks), 15.84 dB (PMOS,
       plain sinks), 28.04 dB (NMOS, plain sources) and 31.62 dB (NMOS,
       cascoded sources); the ``signoff run`` of 2026-12-23 meets integ_a0
       at 34.71-35.66 dB on the three sign-off corners. The model's split of
       the node's loss against each device's ``.op`` figures
       (``benches/int_loss.sp``, typical, 10 uA) agrees within 3.7 %: 0.478
       uS in the signal stacks, 0.995 uS in the cascoded sinks, and an
       arriving output pair adds 0.246 uS (``make check-predictions``,
       2026-12-23, doc/integ.md).
   * - V2
     - Matching at tune 0 fights speed at tune 1: units at gm/ID 19-28 at
       tune 0 match to 3.3-5.7 %, against about 1.4 % that the dc_gain row
       needs, and units that match hold fu too low at (slow_hot, tune 1).
     - high
     - The sizer reports gm/ID and sigma at both tune ends and searches
       k = 1.5 with two-unit output copies; the core's 30-sample run
       decides.
     - Partly: the generator draws k = 1.5 with two-unit copies
       (``tests/cases/design/pmos_k1p5_two_outputs_lossy.json`` passes drc,
       lvs and pex in ``make check-layouts``). A saturated pair of the sized
       PMOS main unit (2.32/0.32 um, 200 pairs, typical) matches to 3.09 %
       at gm/ID 8 and 7.38 % at gm/ID 20, and the mismatch fit predicts
       2.98 % and 7.05 % (-3.6 % and -4.4 %); the NMOS sink unit (2.2/0.52
       um, 5.137 uA) 7.63 % against 8.15 % (``make check-tables``, CI run of
       2026-12-23, doc/models.md; the hand-started 4/0.5 um unit read 1.89 %
       and 4.51 %, within 4.5 % of the fit). At gm/ID 20 the sized unit's
       7.38 % is five times the 1.4 % that the dc_gain row needs. The sizer now searches k = 1.5 and
       reports gm/ID and sigma at both tune ends; its best point (PMOS,
       k = 1.5) runs its units at gm/ID 16.8 and 8.0, a pair matching to
       5.97 % and 2.97 %, and misses the DC gain with 2.9 sigma at typical
       (doc/sizer.md, attempt 5). The core's 30-sample run at typical
       (``make core-study``, 2026-12-23, doc/core.md) reads sigma of gain
       0.262 dB at tune 0 and 0.103 dB at tune 1, 0.74x and 0.58x of the
       model, and misses core_dc_gain_mismatch at tune 0 in 3 of 30 samples
       (-6.668 dB at worst). Open: the model's repair and a new sizing
       (step 6b).
   * - V3
     - The stated 1.4x reference spread is not what a MOS-only reference
       gives: a beta multiplier solved from the tables spreads +40 % /
       -24 % with the devices' gm.
     - high
     - Choose and model the reference now, and size against its current
       at each corner.
     - Partly: of four MOS-only beta multipliers solved from the tables
       (``python3 -m batlad reference compare specs/lpf3.toml``,
       2026-12-23), the PMOS pair in weak inversion with a triode PMOS is
       chosen. It gives 1.5592 uA at typical, +1.4 % at fast_cold and
       -3.9 % at slow_hot (fast_cold / slow_hot 1.054), with sigma 1.09 %.
       The review's form reads +38.1 % and -23.6 % there (1.81).
       ``python3 -m batlad reference check specs/lpf3.toml`` holds the model
       within 5 % of ngspice's ``.op`` at five corners, and the run of
       2026-12-23 reads +0.13 % at worst (doc/models.md). The sizer takes
       1.0543 at fast_cold and 0.9340 at slow_hot with 3 sigma, and its run
       of 2026-12-23 on the NMOS form still finds no design (bias per unit
       2.038-11.29 uA). Open: the start-up, DAC and bench (step 8,
       ``signoff/pending`` row scope:cell:lpf3_bias) and the sizer's four
       extremes on a found design (step 5d).
   * - V4
     - Bench predictions at another bias took gm proportional to bias:
       "tau2 halved" predicts 76.1 MHz where 64.9 MHz is right.
     - medium
     - Predictions at another bias take gm from the tables at that
       current.
     - Covered on integ: the model takes gm_o from the tables at each
       current; int_ac on the PMOS integ (typical, schematic) reads fu
       ratios 0.665 and 1.357 at half and twice 10 uA, the model 0.662 and
       1.380, and ``make check-predictions`` holds them within 5 %; a
       prediction with gm in proportion to the bias (0.5 and 2) fails it
       (``tests/test_predictcheck.py``). Open: the independent-tuning bench
       on the core (step 6).
   * - V5
     - The PMOS and core issues each bundled several three-hour issues.
     - low
     - The PMOS work is split in three (cells and views; models and the
       reference; sizer and re-sized integ).
     - Partly: the cells and views (step 5b) have landed; the models and
       the reference (5c) and the sizer (5d) follow.
   * - W1
     - gm_half_width cannot be planted as the plan writes it: ``mo``,
       ``mf`` and ``mm`` all take ``unit_main``, and halving the whole
       mirror leaves attenuation at 26.1-26.8 dB (row passes).
     - high
     - A design key ``unit_output`` for the output copies through
       circuit, netlist, layout, area and models; the patch halves
       integ2's ``unit_output`` W with the replicas kept (about 19 dB by
       the review's node balance).
     - Fixed: ``unit_output`` sizes the output copies ``mo`` (``unit_main``
       when absent) in the circuit, and so in the netlist, the layout and
       the area model; the models take ``mo`` from its own device
       (doc/models.md). The fault ``gm_half_width`` applies
       ``tests/faults/gm_half_width.patch`` (integ2's ``unit_output`` at
       3.565/0.33 um, replicas kept) and is caught by
       ``spec:core_attenuation`` in the ``signoff run`` of 2026-12-23. On
       the patched core's extracted netlist ``core_ac`` reads 19.87 to
       21.34 dB at 3x at the three corners and both tune ends, beside the
       review's 19 dB (doc/core.md).
   * - W2
     - The Chebyshev setting drives integ2's output cascodes ``moc`` into
       triode (about -49 mV typical, -86 mV slow_hot at gm2/gm1 = 4.07).
     - medium
     - Judge the output stacks at the receiving node's V(IN) at every bias
       ratio a bench uses; the cheb bench prints the ``moc`` margins.
     - Partly: the core model judges each output pair's ``mo``, ``moc``,
       ``mbo`` and ``mboc`` with their drains at the node they feed
       (``core.core_margins``, ``models.output_margins``), held within
       10 mV of ``core_op`` at three corners and both tune ends by ``make
       check-predictions`` (221 of 221 items, 2026-12-23). At the
       Butterworth setting every node sits at one level and ``moc`` keeps
       43-98 mV on attempt 7's design (``make core-study``). The sizer's
       integrators share one bias, so there the receiving node is the
       sender's level. Open: the cheb bench with its bias ratios, step 6e.
   * - W3
     - The THD row's drive was one unit's current, a quarter of integ1's
       input-node sink.
     - high
     - I_B1 is the DC current of integ1's input-node sink, read in the
       deck's operating point; 0.3 x I_B1 on each input, in the bench, the
       sizer and the datasheet alike.
     - Partly: the sizer's THD constraint drives the first integrator with
       0.3 x I_B1 on each input, I_B1 its input-node sink's DC current
       (``sizer.evaluate``, ``models.thd_pct``'s ``drive_a``; attempt 7
       reads 0.802 % at typical, tune 0, doc/sizer.md). Open: the thd bench
       and the datasheet, step 6e.
   * - W4
     - The core's layout came before the run that may change the design.
     - low
     - Order: the core's netlist and benches on the schematic with 30
       samples and the model beside them first, then the model's repair
       and a new sizing, then the layout.
     - Covered: ``lpf3_core`` is built from the design file and measured
       on its schematic with ``core_ac`` and ``core_op`` at three corners,
       both tune ends and 30 samples before any layout (``signoff run``
       and ``make core-study``, 2026-12-23, doc/core.md).
   * - P1
     - The model spreads the DC gain by the units' current mismatch, while
       the gain follows their gm.
     - medium
     - The gain and attenuation sigmas take each unit's gm sigma at its
       bias.
     - Fixed: the gain's sigma takes each unit's gm error (kappa gm/ID
       sigma_VT and sigma_beta) and the node currents' common-mode balance
       (``filtermodel.mismatch_basis``, doc/models.md);
       ``tests/test_filtermodel.py`` compares it with closed-form figures
       and a Monte Carlo. A
       saturated pair's gm sigma is held within 20 % of the kit's mismatch
       library at both tune-end currents (``make check-tables``, -3.1 % and
       +1.2 %). On attempt 7's design the model reads the gain's sigma 0.89x
       (tune 0) and 0.96x (tune 1) of the 30-sample run (``make
       core-study``, 2026-12-23, doc/core.md); before the fix 1.36x and
       1.72x on attempt 5's.
   * - P2
     - The bias lines' mismatch is missing from the model; with it the
       attenuation and f3db spread far more, and at (fast_cold, tune 0)
       some samples pass 25 MHz.
     - high
     - The model counts the bias-line devices, the sizer sizes them and
       holds the cut-off rows under mismatch; project rows hold f3db at
       tune 0 (fast_cold) and tune 1 (slow_hot) in 30 samples.
     - Fixed on the schematic: the model counts each integrator's bias
       line (``models.line_sigma``, every line device moved in turn), the
       sizer sizes the lines' devices and holds f3db with 2.9 sigma at its
       fastest and slowest corners (attempt 7, doc/sizer.md). On attempt 7's
       design core_f3db_low_mismatch is met (24.24 MHz at worst, fast_cold)
       and core_f3db_high_mismatch too (59.37 MHz, slow_hot) (``signoff
       run``, 2026-12-23). The model's sigma of f3db reads 1.03x and 1.02x,
       of attenuation 1.30x and 1.38x of the samples' (``make core-study``);
       the attenuation at tune 1 is tests/misses.md row 36. The sizer ranks
       its fastest corner at 10 uA a unit, which put typical, not
       fast_cold, under the tune-0 item; the model reads 25.05 MHz at
       fast_cold with 2.9 sigma (tests/misses.md row 44). The rows print as
       stretch rows until the core is drawn (step 6c).
   * - P3
     - Bias-line devices leave saturation and nothing looked at them.
     - high
     - Every device of the cell, bias lines included, in the model's
       margins, the sizer's saturation constraint and the op bench.
     - Fixed on the schematic: the model's margins cover the bias lines'
       devices (``models.line_margins_mv``; the triodes excepted), the
       sizer holds them, ``int_op`` prints them for integ and ``core_op``
       for the core, and ``make check-predictions`` holds the model within
       10 mV of both. On attempt 7's design every device that must be
       saturated is at three corners and both tune ends, ``mbr`` keeping
       9.5 mV at (slow_hot, tune 0) (``make core-study``, 2026-12-23). The
       sizer's 10 mV margin on ``mbr`` at tune 0 and ``mbcr`` at the
       crossing fast_hot are missed (doc/sizer.md, tests/misses.md row 37).
   * - P4
     - The DC gain is centred low by the finite A0, so the low side of the
       samples carries the whole spread.
     - medium
     - The gain's centre is a sizer figure, moved by a design variable.
     - Partly: the sizer holds the nominal gain with 2.9 sigma at every
       corner and tune end, moved by A0 through the cascodes' lengths
       (doc/sizer.md says why not the ends' loss). On attempt 7's design the
       centre reads -6.134 to -6.336 dB on the schematic, the model within
       0.01 dB (``make core-study``, 2026-12-23); the spread, not the centre,
       misses core_dc_gain_mismatch (6 of 60 samples, -6.740 dB).
   * - P5
     - The output offset lies far over its stretch row.
     - low
     - No fix asked now (stretch row); the model's offset sigma counts the
       bias lines.
     - Measured: on attempt 7's design sigma of the differential output DC
       current 0.836 uA at tune 0 and 3.08 uA at tune 1 over 30 samples
       (3 sigma 2.5 and 9.2 uA against 1 uA); the model reads 0.819 and
       3.03 uA, within 2 % (``make core-study``, 2026-12-23). The bias
       lines, common to both halves, add nothing to it at first order
       (doc/models.md). The core's stretch row core_offset on the extracted
       netlist reads the mean with 3 sigma at -2.36 to 2.20 uA (tune 0) and
       -8.69 to 8.15 uA (tune 1), missed, the model's sigma 1.08x of the
       samples' (``signoff run``, 2026-12-24, doc/core.md). The stretch row
       offset needs the mc bench of the whole block.
   * - X1
     - The THD drive has no reliable I_B1 on the extracted core: its devices
       can't be probed there, and a ratio of I_B1 to the supply fixed at one
       point drives 0.2-0.37 x I_B1 at the others.
     - high
     - ``core_thd`` reads I_B1 from bench-side copies of integ1's two
       input-node sinks on their probed gate and drain voltages
       (``benches/core_sink.inc``, generated from the design file), and sets
       0.3 x I_B1 by ``alter`` on the sources.
     - Fixed: ``python3 -m batlad core thd`` in ``make check-predictions``
       holds the extracted deck's I_B1 within 5 % of core_op's sink current
       on the schematic at the three corners and both tune ends; it read
       0.6-1.7 % over, with I_B1 spanning 3.9-38.9 uA (2026-12-24,
       doc/core.md). ``tests/test_core.py`` holds the bound just past either
       side and fails a drive of one sink unit's current.
   * - X2
     - The sizer's THD item is the first integrator alone near its
       unity-gain frequency, not the filter at 1 MHz, checked at one point.
     - high
     - A THD model of the filter at 1 MHz with each integrator's own swing,
       compared with core_thd at six points and held on every candidate
       (architecture step 7a).
     - Measured: the item reads 3.2-3.4x core_thd at tune 0 and 9.5-11.6x at
       tune 1, off by more than 1.5x at all six points
       (``python3 -m batlad core thd``, 2026-12-24; tests/misses.md row 51).
       Open: the filter's THD model, step 7a.
   * - X3
     - The output current can't tell tau1 from tau3, so a fit of the taus
       names the wrong integrator and a core with IB1 and IB3 swapped passes.
     - medium
     - Fit the taus from the output current and the input port's voltage
       together, with a swapped IB1/IB3 case that must fail.
     - Open: the one-tau bench of the tuning step (architecture step 6e).
   * - X4
     - The sizer holds the gain's spread at every corner and tune end, far
       tighter than the rows, which sample typical only.
     - high
     - The spread held at typical, both tune ends, the centre with its
       margin at every corner.
     - Open: sizing attempt 8 with the mended items (step 7a).
   * - X5
     - The plan put the gain's spread on int2's residual loss alone; the
       first-order split shares it about equally among four groups.
     - high
     - A breakdown over every group, each group of a tenth of the variance
       or more checked by a 30-sample run on it alone, and a paper study of
       the changes that could close the row.
     - Open: the breakdown and its checked groups (step 7a').
   * - X6
     - Step 7 as one item is several pieces of work.
     - low
     - One issue a step: 7a the tool's items with attempt 8, 7a' the
       breakdown, 7b and 7c one change each where shown on paper, 7d the
       out-of-reach record.
     - Taken: the steps stand as issues of their own, in that order.
   * - X7
     - A wildcard pending row ``lpf3:spec:core_*`` would stop every met core
       row from gating.
     - high
     - The locked pending list names the one missed row,
       ``lpf3:spec:core_dc_gain_mismatch``; that row is binding again, and
       a new core row that misses at first stays a stretch row until a
       locked pending row of its own name exists.
     - Fixed: the ``signoff run`` of 2026-12-24 lists each core row as met
       and gating, core_dc_gain_mismatch as failed and pending on its own
       row, and core_thd as met and binding.
