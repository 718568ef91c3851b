.. ============================================================================
.. design_review.rst : review findings and what covers them
.. ============================================================================

=======================
Design review findings
=======================

1. Architecture review
======================

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Each finding is listed in the following table with its failing case, its severity, the fix now in the architecture, and the test or run that covers it. A finding whose part belongs to a later phase names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - mux2i_1 S to Y has one state of each sense. Taking the slowest over both senses put 83.5 ps into the negative_unate cell_fall, where its own states give about 38 ps.
     - high
     - Side states are tagged by sense, a binate arc becomes two groups, and the slowest state is taken within one group only.
     - Unit tests CellRecognise.MuxSelectIsBinate (4 groups, 6 states, senses split), FitStates.TwoStatesSlowestPerEntry and TwoStatesReversedOrder. mux2i_1 in the CI sample is phase 4: row unbuilt:cell:mux2i_1.
   * - R2
     - On a rising input of nand3b_4 with A_N low, Y rises after the earlier of B and C. Clark's max gave 217 ps where ngspice gave 164 ps.
     - high
     - The reconvergent circuit is bufinv_8 and inv_1 into a21oi_1 A1 and A2, with the max on Y fall and the min on Y rise.
     - Phase 7: rows unbuilt:spread:chain and unbuilt:chain:balanced_reconvergent.
   * - R3
     - The all-slow corner x = (+1, +1, +1, +1) is 6 sigma from nominal. bufinv_8 fall at 20 fF and 50 ps rose 23.3 ps against a 3-sigma spread of 11.2 ps.
     - medium
     - The slow point moved to x = (0.5, 0.5, 0.5, 0.5). Section 2 below shows that this point is itself short of 3 sigma.
     - Phase 3: rows unbuilt:liberty:slow3s and unbuilt:slow3s:gradient_point.
   * - R4
     - The two-level factorial has rank 11 for 15 terms, the axial design has 9 runs for 15 terms, the centre run of a Box-Wilson design has leverage 1, and a load segment has no residual degrees of freedom.
     - medium
     - Each design is fitted with the terms it can estimate, a fit below full rank is refused, a leverage-1 run is not predictable, and segments carry no figures.
     - Unit tests FitLogicalEffort.RankDeficientDesignThrows, LeverageOneRunIsNotPredictable, LeverageToleranceEdge and SqrtDelayGivesExactSegments. Response surfaces are phase 2: row unbuilt:fit:response_surfaces.
   * - R5
     - tau comes from inv_1 through the same h code, so h in mixed units scales tau by 1/1000 and p by 1000 while g and every delay stay the same.
     - medium
     - Capacitance carries its unit in its type, and tau and p are computed a second time in SI units without the product's h code.
     - Unit test FitLogicalEffort.UnitsMixWithoutScaleError. ``make check-second`` computes tau in seconds (10.8802 ps against the flow's 10.8875 ps, 5% limit) and g and p of every group and edge of the CI sample from its own runs and pin capacitances, with no product figure in those rows (doc/second_checks.rst, rows 3, 4a to 4j and 7a to 7j). The planted fault h_mixed_units fails row 3 and every p row (datasheet section 24).
   * - R6
     - A pass whose operating point fails leaves an empty plot and a measure of 0, a later pass succeeds, and ngspice exits 0. compose reads "0 1 -1" as one subtraction.
     - high
     - Each pass reports its plot length and last time, the values its devices and sources hold and its settled rails. The reader refuses a mismatch or a time of 0 and keeps the failed row with ngspice's messages. Design values are literal alter lines.
     - Integration test SpicePlanted.AbortedPassRefusedOthersKept (a planted ln(-1) element fails one pass of a real inv_1 deck) and SpicePlanted.MessagesFollowTheirPass. Unit tests SpiceResults.ZeroTriggerRefused, ZeroTargetRefused, OnePlotPointRefused, LoadReadBackJustOutsideRefused, SettleJustOutsideRefused and SpiceDeck.AlterLinesCarryLiteralNumbers. A truncated results file is rerun: SpiceRuns.TruncatedResultsRemovedAndRerun, SpiceResults.MissingCompletionThrows.
   * - R7
     - signoff applies no delvto or mulu0 shift, so every slow3s arcs item fails, and a 'tool:' row under a configuration's name puts an accuracy check on the pending list.
     - high
     - slow3s is no signoff corner. Playback and the project's own read stand in, under a 'tool:' row with the project's own key.
     - Row own:slow3s:signoff_corner. .ci/run fails when a row under a configuration's name covers arcs, reference or liberty, or when an own gate row is not an unbuilt part.
   * - R8
     - At a 2 ps step the CI sample's 15,400 transients and the Monte Carlo came to about 7,470 CPU seconds, over the 60-minute CI on 2 cores.
     - high
     - Transients are windowed, the experiment runs on a sub-grid, and CI prints and enforces a budget for each stage.
     - .ci/run prints elapsed and CPU time for each stage and fails on an overrun. The stage times measured on 2 cores are given in doc/approxeffort.rst section 9. The time-step study is phase 2: row unbuilt:study:time_step.
   * - R9
     - inv_1 fall at 1.5 ns between 1.3 and 3.6 fF is 7.5 ps direct against 3.9 ps on the straight line, 1.8 times the bound.
     - high
     - The bound is shared out, interpolation error is measured at every segment middle of the nominal sweep, and the index gains points where it misses its share of 0.30.
     - Unit tests FitIndexPoints.JustPastShareAddsPoint and JustUnderShareAddsNothing. The CI sample's first rounds measured shares of 0.555 to 3.295, and the written indexes 0.222 to 0.262 (doc/approxeffort.rst section 5). signoff's between-point arcs items pass.
   * - R10
     - The sample sigma of 100 direct runs has a standard error of 7.1%, so a perfect method fails a 10% bound with 16% probability for each circuit.
     - medium
     - The chained surrogate on the same draws serves as a control variate, and the raw figure, the estimate and the standard error are printed.
     - Phase 7: rows unbuilt:spread:chain and unbuilt:gate:chains.
   * - R11
     - The seven cells have 21 arcs, 25 timing groups and 46 side states, and fa_1 alone costs about 10,600 CPU seconds.
     - medium
     - Counts are generated from recognition per group and state, and fa_1 has its own phase.
     - Unit tests CellRecognise.A21oiArcsAndStates, MuxSelectIsBinate, Nand3bCounts, O2bb2aiCounts and FullAdderCounts hold every count of the table in doc/approxeffort.rst section 3. fa_1 is phase 5: row unbuilt:cell:fa_1.

2. Second review of the plan
============================

Three cases were raised by reading the plan. Each was checked against this phase's runs, and all three hold. The figures come from the axial design of the CI sample (reports/), using each factor's half difference as its sensitivity and a sigma of 1/3 in coded units.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case, as measured
     - Severity
     - Rule for the part
     - Status
   * - 1
     - The slow point x = (0.5, 0.5, 0.5, 0.5) moves inv_1 fall delay at 374 ps and 6.5 fF by 14.1 ps, against a sigma of 8.2 ps, so it is 1.7 sigma slow, not 3. The other delays of the sample lie between 1.72 and 2.47 sigma.
     - high
     - The slow point is chosen for each timing group, edge and entry along the fitted delay gradient on the 3-sigma sphere, played back there, and gated against the direct mean plus 3 sigma.
     - Built in phase 3. Each table of each entry takes its own point along its gradient (unit tests FitSlowPoint.*), the playback runs there, and the sigma check holds the slow3s entry to the direct nominal plus 3 sigma (doc/approxeffort.rst sections 19 and 20; sigma-check runs dc99d4d9, b0c0e9d5 and 3fc4739a, worst 0.519 of the bound). At inv_1 fall, 0.374 ns and 6.5 fF, the point is (0.980, -0.033, 0.198, 0.000) and the slow3s entry 125.80 ps against a nominal of 100.91 ps and a 3 sigma of 24.58 ps.
   * - 2
     - With a21oi_1's pins as loads and a 53 ps input, bufinv_8 rises in 147.6 ps and inv_1 in 48.3 ps. The gap of 99 ps is many times either branch's sigma (3% to 6% of its delay), so Clark's max always equals the bufinv_8 branch.
     - high
     - inv_1's output is loaded until the two mean arrivals lie within one sigma, and Clark's max and min are compared with each sample's later and earlier arrival at A1 and A2.
     - Not built yet (phase 7): row unbuilt:chain:balanced_reconvergent.
   * - 3
     - CI rebuilds only the CI sample, and tt tables do not move when the factor table or slow point changes, so committed slow3s files of other cells could keep old factors.
     - medium
     - CI plays back every committed slow3s file against direct ngspice at the current slow point, at a short fixed list of entries for each timing group and edge.
     - Built in phase 3: ``make committed-points`` in CI plays every liberty/slow3s file back at its recorded points through the current factor mapping and stops on a changed factor-table digest (committed-point run c8f6e3f7, worst 0.279 of the bound).

3. Review of the phase 1 design
===============================

The design as built in phase 1 departs from the architecture in its time-step control, its transient windows, its index points per timing group and the grid of its axial design (doc/approxeffort.rst sections 4 to 7). It was reviewed by a reviewer with only the requirements and doc/approxeffort.rst.

Its findings are listed in the following table with the fix made in this phase.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A copy of inv_1's sweep state marked as missing its interpolation share (0.45) still gave a full A to Y group in the written Liberty, and the report only printed the figure.
     - medium
     - A group over its share of 0.30 stops the Liberty step unless signoff/pending lists it as miss:CELL:PIN-OUTPUT:SENSE with its figure, and then it is left out. A listed group that meets its share stops the step too, so its row must go.
     - Unit tests FitGroupFigures.InterpolationJustPastMissesAlone, InterpolationAtLimitPasses, ListedMissIsLeftOut, UnlistedMissThrowsNamingFigure and ListedGroupMeetingEveryLimitThrows. Since phase 2 the whole cell is left out (section 4, S4).
   * - P2
     - A row ``*:arcs:sky130_fd_sc_hd__inv_1/* tool: ...`` let a 20% error on inv_1 cell_fall give SIGNOFF OPEN, which .ci/run accepted, and the pending guard matched configuration names only literally.
     - medium
     - .ci/run fails on any verdict but SIGNOFF PASS. The guard matches each row's name against both configurations with signoff's * rule and refuses arcs, reference and liberty rows whatever their reason, own gate rows that are not unbuilt parts, and unbuilt cells whose Liberty is committed.
     - The guard was run on the committed list (passes) and on the list with each of a wildcard arcs row, an approx* reference row, an own gate row and an unbuilt row for inv_1 added (each fails).
   * - P3
     - Between inv_1's index points at 1.29 to 1.5 ns and 3.57 to 5.05 fF, the cell_fall error was 0.296 of the bound at the middle but 0.319 at three quarters of the slew segment and 0.318 at a quarter of the load segment.
     - low
     - The middles are refined to 0.27 of the bound, 0.30 divided by the measured ratio of 1.08, while the group is still judged at 0.30.
     - Unit test FitGroupFigures.TargetSitsBelowShare. The written indexes of the CI sample (doc/approxeffort.rst section 5).
   * - P4
     - The stage times on 2 cores were missing from the datasheet, doc/second_checks.rst did not exist, and the committed Liberty headers said that every index point came from the kit.
     - low
     - The stage times are in doc/approxeffort.rst section 9, the second computations are described in doc/second_checks.rst, and the headers name the added points.
     - This document and the committed files.

The reviewer also saw that a failure in the last pass of a deck makes ngspice exit 1, so mk/runs.mk stops with the exit status and no failed row is read. That run is still refused loudly, so it was left as it is. The points found sound were the time-step control (worst 0.066 of the bound on a21oi_1 against a 0.25 ps step), the settle check, the middle as the worst point in two other cells, the axial states, the transition state, the function string, the pin capacitance state, the unset mulu0 and the path sums through inv_1 into a21oi_1.

4. Second round of the architecture review
==========================================

A second reviewer read the requirements, the sections of the architecture changed for phases 2 and 3, and the phase 1 datasheet. Its findings are listed in the following table with the fix taken into the architecture and what covers each one in this project. Parts of phase 3 name their row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - inv_1 at 374 ps and 6.5 fF has its slow rise point near (0, 0.96, 0, 0.29) and its fall point near (0.98, 0, 0.20, 0), so an 18 x 23 slow3s file stands for 828 points that no library name can carry, and the model file that holds them is not committed.
     - serious
     - Every entry's coded point goes into a committed liberty/slow3s/CELL.points.json with the digests of the factor table and model, and CI plays every committed file back at its recorded points.
     - liberty/slow3s/CELL.points.json of every cell (doc/approxeffort.rst section 19); CI compares the sample's points files with the committed ones and signoff's [[rebuilt]] holds the slow3s Liberty equal; ``make committed-points`` in CI (run c8f6e3f7).
   * - S2
     - Playback simulates the point that the product chose, so a wrong choice passes. A factor-of-2 error in the sigma convention puts 113.2 ps into inv_1 fall where 125.5 ps belongs, 12.3 ps short against a 6.3 ps bound, and passes playback, read and slow-not-faster.
     - serious
     - A slow3s sigma check runs nominal and the eight axial points directly at two entries per group and edge and holds the slow3s entry to nominal plus the root sum of squares of the half differences.
     - ``approxeffort sigma`` in CI on the sample (src/check/slow3s_sigma, unit tests CheckSlow3sSigma.*; runs dc99d4d9, b0c0e9d5 and 3fc4739a, worst 0.519 of the bound). A factor of 2 in the convention leaves out half of 3 sigma, 1.79 to 3.71 of the bound at the worst table of each group.
   * - S3
     - A shift is a difference of two runs, so the compared figure can carry 4 x 0.067 = 0.27 of the bound from the time step alone against a shift-check threshold of 0.20, and refinement need not converge.
     - serious
     - The time-step study measures a single run and a shift against a 0.25 ps reference, and the shift-check threshold is 0.20 plus the measured shift error.
     - ``make study-timestep`` (reports/time_step.txt). The surface step reads the figure from reports/time_step.json. Unit tests FitTimeStep.* and FitShiftCheck.* (a sample just past the threshold on each side of the bound).
   * - S4
     - With a21oi_1 B1 to Y left out and the cell kept, OpenSTA builds no arc from B1 and abc reads B1 as a pin that Y does not depend on, with no warning.
     - serious
     - A group that misses any share or gate takes its whole cell out of that corner's library, listed by name with the group and its figures. The arc-coverage check is phase 3.
     - Unit tests FitGroupFigures.* (each figure just past its limit, listed and unlisted) and CheckSlow3sUse.* for slow3s. The Liberty step reads the gate's verdict. ``make coverage`` in CI on the built merges and the committed per-cell files (unit tests CheckArcCoverage.*).
   * - S5
     - The gate's positions lay on the four edges of a 4 x 4 sub-grid and in the last cell, so the interior nodes that feed eight of the nine cells were never tested away from the design points.
     - serious
     - One position inside every sub-grid cell, away from its middles, with one Latin-hypercube point in turn.
     - Unit tests FitUnseen.* (36 interior positions on a 7 x 7 sub-grid, none on a refined point). The CI gate (reports/CELL.unseen.txt).
   * - S6
     - A probe of inv_1 measured the shift interpolation alone at 1.17 of the bound on every other kit index point (fall, 1.22 ns, 2.0 fF) and at 0.42 to 0.46 on the kit's 7 x 7 index.
     - serious
     - The sub-grid starts from the kit's whole 7 x 7 index and the shift check refines it. This project also interpolates the shift by monotone cubic (section 5, D1).
     - The shift check of every CI run (reports/CELL.txt, rounds and added points).

The smaller points were folded into the architecture. The phase 2 cost is restated at the measured rate, and the phase 4 sample is costed in phase 2b (issue of phase 2b). abc cannot map a one-cell library, so mapping runs on merged corner libraries (row unbuilt:check:mapping). The refined index would cost 7.5 times the sub-grid's runs.

5. Review of the phase 2 design
===============================

The design as built in phase 2 departs from the architecture in three places: the shift between sub-grid nodes is interpolated by a tensor-product monotone cubic instead of bilinearly (D1), a failing shift-check segment gains the written index points inside it as well as its middle, and the time step is tightened from 0.5 ns of slew. It was reviewed by a reviewer with only the requirements and the changed design, who ran probes of the project's own decks.

The reviewer's findings are listed in the following table with the fix made in this phase. The fixes for F1, F3 and F4 were made after the review and were not reviewed again; the CI runs named in doc/approxeffort.rst section 15 measure their effect.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The bilinear shift interpolation of inv_1 and a21oi_1 on the kit's 7 x 7 index was over 0.20 of the bound at 18 and 31 segment middles (worst 0.54 and 0.63, rise transition with x2 along the slew axis), so the tensor sub-grid would gain about 5 slews and 5 loads a group.
     - medium
     - The shift is interpolated by a monotone piecewise cubic (interior slopes the weighted harmonic mean of the neighbouring secants, as PCHIP takes them, zero where they change sign, and end secants), first along loads and then along slews. The same node values were over 0.20 at 9 and 6 middles. The nominal tables keep Liberty's bilinear interpolation.
     - Unit tests FitShiftInterpolation.*, FitSurrogate.* and FitShiftCheck.* (hand values that differ from the bilinear ones).
   * - F1
     - a21oi_1 B1 to Y still missed the shift check after two rounds of middles (worst 0.365, rise transition, x2 = -1, 0.1425 ns, 0.5 fF), from a bend in the shift about 20 ps of slew wide that a 0.25 ps reference step confirms (-1.39, -0.60, -2.10 ps at 0.1225, 0.1425 and 0.1624 ns). The unseen-point gate passed the same group at 0.494.
     - serious
     - A segment whose middle misses gains the middle and every written index point inside it, so one round follows the nominal sweep's own refinement. B1 to Y then settles at 0.232 after two rounds (threshold 0.262). inv_1 A to Y still misses at 0.286 on a dip of its rise-transition shift near 1.3 fF that a 0.25 ps step confirms, and it is left out of the tt library.
     - The shift check of every CI run (reports/CELL.txt lists rounds and added points). Row miss:sky130_fd_sc_hd__inv_1:A-Y:negative_unate.
   * - F2
     - a21oi_1 B1 to Y fall: the states A1 A2 = 0 1 and 1 0 differ in delay by 0.12 to 0.24 ps but in transition by 4 ps. At 6 of 1445 places state 0 1 is slower by up to 0.053 ps, and its transition is 4 ps lower, 0.40 of the bound. The design and the gate run only state 1 0.
     - medium
     - Not changed in this phase. The slowest state is the phase 1 rule that the tt tables use, and signoff's arcs check holds those tables. Treating near ties as ties changes both, so it is left to the phase that adds mux2i_1's states.
     - Listed as a weakness in the closing note of phase 2.
   * - F3
     - A provisional time-step figure of 0 stayed in the stored threshold after the real report came, because the stage read the threshold only when it made its state file.
     - medium
     - The figure is read on every call, a change starts the check again, and a report that names no run of the study is refused.
     - The surface step's state file records the figure it used.
   * - F4
     - The three-point end slope of the first cubic made the first and last intervals worse than bilinear (a21oi_1 A1 to Y fall transition, x1 = +1, 0.65 ns, 53.2 fF: 0.026 against 0.204).
     - minor
     - The end slopes are the end secants.
     - Unit tests FitShiftInterpolation.* (end slope equal to the end secant).
   * - F5
     - The first reason given for the cubic was counted at 0.25 of the bound and costed on bufinv_8, whose shift is smooth (bilinear worst 0.076). At the threshold in force the gain is 18 to 9 middles for inv_1 and 31 to 6 for a21oi_1.
     - minor
     - The reason in D1 is restated at 0.20 with the end-secant figures.
     - This table.
   * - F6
     - The check looks only at segment middles. On a21oi_1 A1 to Y the four middles of one cell reach 0.138 while one interior position reaches 0.230.
     - minor
     - The unseen-point gate reports interior positions apart (kind interior) in each cell's gate report.
     - reports/CELL.unseen.txt.
   * - F7
     - The interpolation share of 0.30 is booked against the bound at nominal, while the gate divides the same error by the bound at the factor point: 0.85 ps is 0.12 of the bound at 143 ps but 0.32 at 54 ps.
     - minor
     - Not changed. The gate measures the whole error at the factor point, so it stands on its own.
     - The unseen-point gate.
   * - F8
     - The gate spends 77% of its CPU time on model loads, 11 decks a group and state, 8 of them for 36 interior passes.
     - minor
     - Not changed in this phase. A deck that takes a list of passes with their own factor points would save about 280 CPU seconds a CI run, and belongs with the windowed transients of phase 2b.
     - Row unbuilt:study:windowed_transients.

Section 3 recorded that a failure in the last pass of a deck makes ngspice exit 1. Runs of ngspice 45 in this phase show that it exits 0 after its quit whatever failed before, and that the failed pass's messages come before its row, so that case was already read as a failed row. mk/runs.mk now also keeps a results file that ends with the completion line after a non-zero exit (planted with ``quit 1`` and ``quit 3``, suites SpiceRuns and SpicePlantedLast), and a non-zero exit without the completion line still fails the deck.

6. Review of the phase 2b design
================================

Phase 2b changes the arc bench in two ways. Every pass after the nominal sweep's kit-index runs is windowed from their edge times instead of the fixed 300 ps plus 100 kohm times the load, and each input edge runs as its own transient from its DC state, because the window check found the second edge of a two-edge transient moving with the idle time before it (doc/approxeffort.rst section 4.1). The changed design was reviewed by a reviewer with only the requirements and the changed datasheet text, who ran probes of the project's own decks and flow steps.

The reviewer's findings are listed in the following table with the fix made in this phase. The fixes for W1, W4 and W6 were made after the review and were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The window check compared each windowed pass with the fixed rule, which is too short at coded 2 for other cells: at (2, 2, 2, 2), 0.01 ns and 0.5 fF the fixed run leaves mux2i_1 A0 and A1 to Y 1.76% short of the rail, S to Y 0.83% and nand3b_4 A_N to Y 0.515%, so ``approxeffort windows mux2i_1`` fails its settle check. The windowed runs settle to 0.08%.
     - high
     - The check's reference runs three times the fixed settling time. The check also runs (2, -2, 2, -2) and (-2, 2, -2, 2), whose edges can end later than (2, 2, 2, 2).
     - Window check in CI (reports/windows.txt), and a run of it on mux2i_1, nand2_1 and buf_1 outside CI (run c7493ef9, 84 places, worst 0.0152, every place settled). Unit test SpiceDeck.FixedSettleScaleStretchesBothTransients.
   * - W2
     - Passing the window check does not hold a windowed run within the time-step share, because the fixed run may already use it. At the cube point (1, 1, -1, -1), inv_1 rise transition at 0.162 ns and 3.57 fF is 0.114 of the bound from the 0.25 ps reference (windowed 62.872 ps, fixed 62.812 ps, reference 62.516 ps), while the check sees 0.019. The time-step study runs only the nominal point, x1 and x2.
     - medium
     - Not fixed in this phase. Over 144 cube-point passes the reviewer measured 0.022 at worst with reltol 1e-6 for 25% more CPU, and 0.070 with a 5 ps maximum step for 24% more. The study with cube points and the tolerance it needs are listed in signoff/pending with this figure.
     - Row miss:study:time_step_cube_points until the repairs after phase 2b, whose time-step study runs the cube and coded-2 points and set reltol 1e-6 (doc/approxeffort.rst section 5, run c42db410, worst 0.0215). The row has left signoff/pending.
   * - W3
     - With one transient per edge, the 25 ps maximum step from 0.5 ns gave 0.1037 of the bound at the study's own point (inv_1 rise transition, x1 = +1, 0.282 ns, 9.52 fF).
     - medium
     - The maximum step is 10 ps from 0.25 ns, and the study gives 0.0667 (run e5308a0b). The datasheet gives the rule and the runs.
     - reports/time_step.txt.
   * - W4
     - The surrogate chain mixed windows: the nominal tables at kit index points came from the fixed runs, while the shift and the gate's direct runs were windowed. At inv_1 x1 = +1, 0.122 ns, 1.34 fF rise transition the chain was 0.115 of the bound against 0.077 for the windowed run alone.
     - medium
     - The kit index runs again with the windowed rule once its edge times are known, and only windowed sweep decks give table values. The fixed runs give edge times alone.
     - The nominal sweep's deck records (window fixed or edges) in build/work/CELL/sweep.json.
   * - W5
     - The pin-capacitance bench still runs both edges in one transient. a21oi_1 A2 fall capacitance is 1.958 fF at the bench's 0.35 ns idle, 1.974 fF from DC and 1.985 fF after 100 ns, a spread of 1.4%.
     - low
     - Not changed. No limit is set on pin capacitance, and signoff compares it only within its own factor. Listed as a weakness.
     - Closing note of phase 2b.
   * - W6
     - Datasheet claims without a run: the output is within 0.147% of its rail at coded 2 (nand3b_4 B fall, 0.01 ns, 0.5 fF), not about 0.1%; at slow slews the coded-2 edge ends up to 60 times the nominal edge time later (a21oi_1 B1, 1.5 ns, 0.5 fF: 231 ps against 3.8 ps), so the factor 2 on E does not carry the window there, the ramp subtraction and the tail do; and (2, -2, 2, -2) ends 54 ps later than (2, 2, 2, 2) at the same place.
     - low
     - The datasheet gives the measured figures and the reason the rule holds.
     - doc/approxeffort.rst section 4.1.

The reviewer found no settle or measure failure in 3360 windowed transients of a21oi_1, mux2i_1 and nand3b_4 at coded 2, no ngspice message from the DC start of either transient, a bilinear edge time at most 33 ps below the run's own between kit points, and at most 0.023 of the bound from the coarser step of windows longer than the fixed ones.

7. Review of the phase 2b budgets
=================================

The costing of the phase-4 sample and the CI budgets that follow from it (doc/approxeffort.rst sections 15 and 18) were reviewed by a second reviewer with only the requirements, the changed budgets and the measured stage times. The proposed budgets were 6, 30, 12, 3 and 1 minutes.

The findings are listed in the following table with the fix made in this phase. None of the fixes was reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Cutting signoff to 3 minutes leaves out the planted faults of phase 3, which patch C++ in a copy of the project. A copied build folder cannot be reused, so each copy builds the program afresh, 279 s of CPU on one core, about 280 s on 2 cores for the two faults, over 180 s before signoff runs.
     - medium
     - Signoff keeps its 5 minutes, and the build's extra minute comes from the margin (6 minutes). The fault build is named as not yet costed in reports/ci_cost.txt and the datasheet.
     - .ci/run, doc/approxeffort.rst sections 15 and 18.
   * - B2
     - The costing's third stage left out the window check that .ci/run runs there, about 290 s of CPU for the phase-4 sample's 12 groups.
     - low
     - Named as not yet costed, with the estimate.
     - reports/ci_cost.txt, section 18.
   * - B3
     - The Monte Carlo, slow3s sigma and chain estimates counted one transient a pass, while the bench runs one per output edge (600 not 300, 36 not 18, 402 not 201).
     - low
     - Doubled.
     - Unit tests FitCiCost.LaterCounts and FitCiCost.ChainCounts.
   * - B4
     - The rates were fitted on a busy machine: for the CI sample's decks they give 2351 s where the clean CI run measured 2051 s, so the budgets are overstated by about 15%.
     - low
     - Both figures are given (107 minutes at the fitted rates, about 94 at the clean run's). The sample does not fit either way.
     - Section 18, row miss:ci:phase4_budget.
   * - B5
     - A stage's budget is checked only after it ends, and ngspice runs without a time limit, so a stalled deck keeps CI past 60 minutes with no verdict.
     - low
     - Not changed in this phase (it predates it). Listed in the closing note of phase 2b.
     - None.
   * - B6 to B8
     - Datasheet sentences: the transients' CPU was given as 6000 s (about 5400 s at the rates then, 5600 s with B3), the margin as 8 minutes as before (it was 7), and bufinv_8 as the largest cost of the sweep stage (a21oi_1 is; bufinv_8 has the longest deck).
     - low
     - Corrected.
     - Sections 15 and 18.

8. Third round of the architecture review
=========================================

A third reviewer read the requirements, the whole architecture and the work items drawn from it for phases 3 and 3b, and ran short probes against the built project. Its nominal a21oi_1 runs matched the committed tt tables (319.14 against 319.12 ps). The findings are listed in the following table with the fix taken into the architecture and what covers each one here. A fix whose part belongs to phase 3 or 3b names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Through the product's own mapping on decks/vth.sp, x1 = +1 and -1 moved Vth,n by +68.93 and -68.68 mV (68.08 mV asked), but x2 = +1 and -1 moved Vth,p by -81.48 and +80.23 mV, 6.5% and 8.0% short of 87.17 mV, and mulu0 at 0.9 and 1.1 moved the linear current by 71% to 77% of the factor. A physical 5% bound fails a correct build.
     - serious
     - The factor-mapping check compares the product's mapping with a reference bench in the same session whose alter lines are written by the check, to 0.1 mV and 0.1%, and the other polarity with nominal. The physical shifts are printed, not gated.
     - ``make factor-mapping`` in CI (datasheet section 23): every difference 0.0000 mV and 0.0000% in run c20aa34d, with the physical shifts printed. Unit tests CheckFactorMapping.* (each limit just inside and just past, both polarities, a swapped mapping) and SpiceMapping.* (the reference pass's literal values, the arc deck unchanged). The planted fault swapped_delvto fails 16 comparisons of x1 and x2 on value.
   * - T2
     - a21oi_1 A1 rise at 1.5 ns and 0.5 fF: at its delay's slow point x* = (-0.265, 0.950, -0.023, 0.164) the transition is 167.38 ps, below nominal (171.02 ps) and 1.21 of the bound under nominal plus its own 3 sigma (178.12 ps).
     - serious
     - Each table of each entry gets its own point along its own gradient, recorded in the points file and played back there. The sigma check prints the share that curvature takes.
     - Unit test FitSlowPoint.EachTableTakesItsOwnPoint. At that entry the transition's own point (0.742, -0.384, 0.101, 0.540) gives 178.02 ps, and the playback and sigma check judge each table at its own point (doc/approxeffort.rst sections 19 and 20). The sigma report prints the curvature's share, up to 0.47 of the bound.
   * - T3
     - In a copy of the project, make build stops on the CMake cache's other path and cmake --build compiles the original tree, so a planted patch is never built, and the copied model files leave tau at 10.888 ps under the h fault.
     - serious
     - Each fault's build compiles only what its check links, in a fresh folder of the copy, and remakes the model files its check reads. The signoff stage is measured with both faults before its budget is set.
     - tests/faults/build.sh compiles the patch's sources in the copy and relinks with the copied objects, and tests/faults/check.sh remakes every model file in build/model before the second computation (datasheet section 24). signoff's faults check catches both faults in CI. tests/faults/planted.sh, run by ``make test``, fails unless each patch changes the program.
   * - T4
     - A cell that misses a slow3s gate leaves slow3s but stays in tt, so arc coverage fails CI for a listed miss. abc stopped without nand2_1 (status 6) and without buf_1 (status B), so a listed miss of either cell stops the mapping.
     - medium
     - Coverage accepts a cell missing from one corner when signoff/pending lists it for that corner with its figure. A corner whose library lacks a cell that abc needs, because it is a listed miss, has its mapping listed as miss:mapping:CORNER.
     - Coverage: unit tests CheckArcCoverage.* (a tt cell absent from slow3s with and without a pending row that gives a figure). Mapping: ``make mapping`` in CI on three merged libraries (datasheet section 22) and unit tests CheckMapping.* (the corner rule with a listed miss, an unlisted missing cell and a stale miss:mapping row).
   * - abc
     - The review probe of a 4-bit adder reported that the default ``abc -liberty`` script ends with status B on the CI sample and on inv_1, a21oi_1 and nand2_1. Run again in phase 3b with Yosys 0.69, abc refuses the CI sample with "Library with only 2 cell classes cannot be used" and crashes (status B, a segfault in its &nf step) on inv_1, a21oi_1 and nand2_1, so the probe was right about the second library only.
     - medium
     - buf_1 and nand2_1 are characterised outside CI and merged with the CI build for the mapping check. With all five cells abc maps 50 cells (a21oi_1 2, inv_1 19, nand2_1 29) and uses no buffer.
     - Unit tests CheckMapping.* on recorded logs of both failures (tests/cases/yosys/map_abc_classes.txt, map_abc_crash.txt) and CheckMapping.CommittedLibrariesMapAndTime on both committed corners.
   * - T5
     - Both chains of phase 7 need inv_1, which missed its shift check (0.273 against 0.240 after two rounds), so OpenSTA could not link either circuit and the timed-path gate could not run.
     - medium
     - The sub-grid is refined to 0.20 of the bound and judged at the threshold, with a third round for one segment in each axis (section 9 below and doc/approxeffort.rst section 9). inv_1 settles at 0.199 against 0.2109 and is back in the tt library.
     - reports/sky130_fd_sc_hd__inv_1.txt (design runs 9923b5fb), liberty/tt/sky130_fd_sc_hd__inv_1.lib, both sign-off configurations, unit tests CheckShiftCheck (next_shift_step). The chains themselves are phase 7: rows unbuilt:spread:chain and unbuilt:gate:timed_paths.

The smaller points were taken as follows. A load share under a tenth of every step cannot be met by short steps, so each cell's report gives the share of every round of every step, and the datasheet gives it per CI stage (reports/CELL.txt, reports/windows.txt, doc/approxeffort.rst section 18). The committed points of cells outside the sample compare the factor table's digest, run the slowest recorded state and use the long fixed window, and the sigma check's entries lie off the sub-grid's nodes. These belong to phase 3 (rows unbuilt:ci:slow3s_committed_playback and unbuilt:gate:slow3s_sigma).

9. Review of the repairs after phase 2b
=======================================

The repairs change the design in four places: each step writes one deck per timing group and side state, a list of blocks split only at 1000 passes (doc/approxeffort.rst section 4); the arc deck's tolerance is reltol 1e-6 after the time-step study reached the cube and coded-2 points (section 5); the sub-grid is refined to 0.20 of the bound and judged at the threshold, with a third round bounded to one segment in each axis (section 9); and predict refuses a factor point outside the range of the model's design (section 11). The changed design was reviewed by a reviewer with only the requirements and the changed design, who rebuilt the CI sample and ran probes of the project's own decks.

The findings are listed in the following table with the fix made in this phase. The fixes were made after the review and were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Two unit tests pin the digest of the arc deck's text, and the tolerance change left them failing (758 of 760 passed), so CI's first stage would fail.
     - serious
     - The digests were updated, and the test now also shows that putting the phase-2b tolerance line back gives the phase-2b digest, so the tolerance line is the only change of the text.
     - Unit tests SpiceDeck.UnsetMaxStepKeepsTheDeckText and SpiceDeck.SingleBenchTextEqualsTheListOfOne.
   * - V2
     - With reltol 1e-6 and the finer sub-grids the CI cost grew: the reviewer's cost run gave the second stage 3325 s of CPU, 1662 s on 2 cores, and a plan that did not fit 60 minutes with the estimates of the later checks, while .ci/run kept the earlier budgets.
     - serious
     - The sample was costed again from the rates of a clean-clone CI run pinned to 2 cores (commit 61bc084). The stages built today took 36 minutes there and keep budgets of 8, 32, 8, 5 and 1 minutes. With the estimates of the later checks the plan needs 62 of the 60 minutes, so it stands in signoff/pending as unmet (doc/approxeffort.rst sections 15 and 18).
     - reports/ci_cost.txt, row miss:ci:sample_budget.
   * - V3
     - The committed Liberty and reports predated the rebuild, while both sign-off cell lists already named inv_1, so the rebuilt-file comparison would fail.
     - serious
     - The CI sample was rebuilt at the final step control and shift-check rule, and liberty/tt/, reports/, the sign-off lists and signoff/pending were committed from that rebuild.
     - signoff/approxeffort.toml's [[rebuilt]] entry in CI.
   * - V4
     - The committed time-step report had ten factor points, while the study's generator on main still wrote three, so make study-timestep would have dropped the cube-point figures.
     - medium
     - The study's generator with its tests was merged.
     - Unit tests TimeStep (src/study/time_step), reports/time_step.txt (run c42db410).
   * - V5
     - When a segment middle becomes a node, the design block runs the axial points and the centre there again, although they ran there as shift-check middles: 900 of 13021 passes of inv_1 (6.9%) and 891 of 13930 of a21oi_1.
     - low
     - Not changed in this phase. The repeated passes cost about 90 s of CPU on the CI sample, and leaving them out would cut each design block's tensor of points, slews and loads.
     - None. Named in the closing note of this phase.
   * - V6
     - predict's range is per factor, so a circumscribed model accepts (2, 2, 2, 2) at radius 4, twice the farthest design point, and an inscribed model accepts (1, 1, 1, 1).
     - medium
     - Not changed: the range follows the architecture's per-factor rule (section 5.5). Section 11 of the datasheet says that a corner of the box lies outside a spherical design. The default on-cube design spans the whole box.
     - Unit tests FitPredictInput (each factor just past its range on both sides).
   * - V7
     - The threshold's time-step share comes from x1 = +1 and x2 = +1 only, while the shift check compares all eight axial points. A probe at 352 sub-grid places of inv_1 gave 0.0111 at x2 = +1 against the 0.0109 used.
     - low
     - Not changed in this phase. The gap is 0.0002 of the bound, and inv_1's worst is 0.199 against 0.2109.
     - None. Named in the closing note of this phase.
   * - V8
     - The datasheet, README and reports still described reltol 1e-5, two rounds at the threshold and inv_1 left out, and the cell report gave one row for the whole design step and no row for the window check.
     - low
     - Sections 4 to 18 of the datasheet and the README were brought up to the rebuild, and each cell's report gives a row for every round of every step, with the window check's decks per cell in reports/windows.txt.
     - reports/, doc/approxeffort.rst.
   * - V9
     - The model load was taken from each cell's truth-table deck, 8.78, 9.24 and 11.07 s for one and the same load, so the shares of the cells could not be compared, and a cheap deck's share could pass 1.
     - low
     - The load is now the CPU of the device bench's deck, one figure for every cell in a build. A share can still pass 1 on a deck shorter than the bench.
     - reports/CELL.txt and reports/windows.txt.

The reviewer confirmed that every group of the sample passes the shift check and the gate at the new step control, that decks cut at 1000 passes read back in order (one deck held 20 points and 2 slews of the next point, 994 passes), that no module below src/app/ includes a fit, check or study header outside its own layer, and that the 0.25 ps reference is converged (its reltol 1e-6 and 1e-7 runs agree within 0.0011 of the bound). At 352 places of inv_1 on the sub-grid the flow's single share was 0.0996 at reltol 1e-5, 0.0221 at 1e-6 and 0.0047 at 1e-7, for 15.8, 20.1 and 23.7 s of CPU.

10. Review of the slow 3-sigma library
======================================

The slow3s library as built (doc/approxeffort.rst sections 19 and 20) was reviewed by a reviewer with only the work item, the architecture sections it cites and those two sections. The reviewer ran the code on a copy of the CI build and recomputed the checks for planted faults, but ran no ngspice deck. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The 5% or 2 ps bound exceeds the direct 3 sigma at 12 of the 20 transition entries of the sigma check, so a slow3s transition equal to tt passes there. With every x4 term of inv_1's rise_transition set to zero the point turns by 45 degrees and the sigma-check shares fall from 0.33 and 0.24 to 0.01 and 0.06. With each transition at its delay's point (the T2 fault) only slow-not-faster fails, and not on bufinv_8.
     - medium
     - The sigma check also holds the recorded point's direction: the cosine with the direct half differences must be at least 0.9 where the direct 3 sigma is 1 ps or more, which keeps the linear figure within 10% of 3 sigma. Its size is not held more tightly than the bound, because the model's and the direct 3 sigma differ by up to 20% at small transitions for a real reason (the half differences carry higher odd terms); the Monte Carlo sigma of phase 6 judges it (row unbuilt:gate:monte_carlo_sigma).
     - Unit tests CheckSlow3sSigma.CosineJustEitherSideOfTheLimit, DirectionFloor, ReversedPointIsTheWorst and PointOffTheSphereOrNoNumberThrows; CheckSlow3sUse.* for the whole-cell rule. Sigma-check runs dc99d4d9, b0c0e9d5 and 3fc4739a: least cosine 0.9926. The zeroed x4 of the probe gives a cosine of 0.61 at that entry (share 3.9).
   * - X2
     - Off the sub-grid nodes the shift interpolant is odd and of degree one but not additive, so the surrogate's slope along x* is not \|g\|: at inv_1 rise_transition, 0.467 ns and 9.52 fF, 8.15 ps against 7.86 ps. The datasheet claimed the gradient was the surrogate's own derivative.
     - low
     - The claim now holds per factor only, and the datasheet gives the gap over every written entry: 0.29 ps at most (0.034 of the bound); the slowest direction on the sphere beats x* by at most 0.085 ps. The gradient stays per factor.
     - doc/approxeffort.rst section 19. No test along a mixed direction was added.
   * - X3
     - Committed slow3s files were played back at three entries a table, never held to liberty/tt, and not tied to their points files. inv_1's committed cell_fall at 0.023 ns and 0.709 fF set from 16.72 ps to 1 ps, below tt, passed committed-points, read-check and coverage; for a cell outside the sample nothing would catch it.
     - medium
     - ``make committed-points`` now requires a points file for every slow3s Liberty file and the reverse, compares the model digest that the Liberty header states with the points file's, and holds every committed slow3s entry at least its liberty/tt entry, before it simulates.
     - Unit tests CheckCommittedPoints.OtherModelThanItsLibertyStops and LibertyStatesOneModelDigest, CheckSlowNotFaster.*. CI runs it on every landing.
   * - X4
     - No clean-clone CI run with the slow3s gates had been measured, and sections 15 and 18 of the datasheet gave the times of commit 173e1bf and said the phase-3 checks were not built.
     - low
     - A clean clone pinned to 2 cores with an empty HOME was run, and section 15 gives its stage times. Section 18, the cost report, is left to phase 3c, which prices the plan with the checks as built.
     - doc/approxeffort.rst section 15.

The reviewer also found no fault in these cases: a built file missing under signoff's [[rebuilt]] fails it; a deleted timing table passes coverage but fails the read check on OpenSTA's warning; a sigma convention off by 2 in every table is caught in every group of the sample, on inv_1's rise edge by 0.06 of the bound. Not probed: whether a side state outside the design states becomes slowest at the slow points (a21oi_1 B1 runs only its design state), and OpenSTA lookups outside the sample.


11. Review of phase 3b
======================

The work of phase 3b as built (buf_1 and nand2_1, the mapping check, the factor mapping, the second computation of tau and p, and the two planted faults with their build in signoff's copy, doc/approxeffort.rst sections 21 to 24) was reviewed by a reviewer with only the work item, the project's rules and a description of the design as built. The reviewer ran probes on a copy of commit 6a530c8, with the fault scripts, ngspice, Yosys and OpenSTA, but no characterisation. Neither planted fault escaped, and both clean copies passed. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The factor-mapping bench fixed which device is n and which p and used fixed instance paths, so the product code that decides this for each transistor of a cell (parse_device, device_path and the per-device loop of the arc deck) never ran in the check. A patch flipping the polarity in parse_device passed it with an unchanged deck, while the arc decks applied the pfet rules to nfets.
     - minor
     - The bench devices are written as a subcircuit in the kit's netlist form and read by the product's netlist reader, and the product pass runs the arc deck's own per-device functions. The reference keeps its own device list, paths, polarity and number format. Rows 5a and 5b of the second computation would also have caught the flip once the models were rebuilt.
     - Unit tests SpiceMapping.ProductPassFollowsReaderPolarity and ProductPassFollowsDevicePolarity, CheckFactorMapping.RecordedFlippedPolarityFails (32 comparisons fail on value, recorded run factor_mapping_flipped.txt). The real run c20aa34d passes.
   * - F2
     - The fault command sent the first call of the factor-mapping step to /dev/null and returned its status when no run was missing, so with the planted deck's results already in the copied run cache the check failed without printing its message, and signoff would report the fault as not caught.
     - minor
     - tests/faults/check.sh calls the step again with its report shown when its runs are cached, as the make rule does.
     - signoff's faults check in CI (the planted deck runs afresh there); the command was run twice on a patched copy.
   * - F3
     - The second-computation fault command remade the model files but not the inv_1 cell files, so check 6 compared a remade model with the copied points file. A patch that put x* at minus the gradient passed all 34 rows.
     - minor
     - Check 6 fails when the points file's model SHA-256 differs from the model file it reads, so a model remade after its points can no longer pass it. No planted fault aims at check 6.
     - Unit tests SecondChecksPoints.PointsFileMustComeFromTheModelRead and FileDigestOfAKnownText. A model changed in its last digit fails check 6 with both digests named.

The reviewer also found no fault in these cases: the fault build links exactly the tracked sources' objects, recompiles the patched file with the project's flags and reads no path of the original tree; the mapping check fails on subsets of the committed cells that lack a buffer or a two-input gate, on internal and foreign cells and on assigned logic, and applies the corner rule per corner; the second computation includes no product header, and a tau taken from one edge or at the slowest slew fails row 3. On 2 cores signoff of approxeffort.toml took 86 s (81 s the faults) and library.toml 4 s.


12. Documents after phase 3b
============================

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 22 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Pending rows called the sigma and timed-path gates later work, though built files already miss both; section 19 gave 0.40 ps as the least margin, not 0.16 ps.
     - minor
     - Both rows and sections 19 and 20 reworded.
     - signoff/pending
