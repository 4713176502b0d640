Design review findings
======================

The first review of the architecture found the ten cases below, and a second
reading of the plan against the specification added four more (rows 11 to 14).
Each row names the test or run that covers it here, or the part of the work that
will cover it where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``zs_inv_1``, 5 fF, paper pulse, Q a few percent above Qcrit. The width
       grows as the square root of Q - Qcrit, so a small Qcrit error moves a
       55 ps width to 0 or 65 ps.
     - critical
     - Threshold band from Qcrit - e to Qcrit + 10e around the model's
       Qcrit, with e = max(delta Qcrit, 1 fC) and delta the stated Qcrit
       accuracy held by the ``qcrit_delta`` row. No width is written there, and lookup interpolates only inside
       grid cells on one side of it.
     - The playback's band class (its worst error in the report), and the
       lookup tests that refuse a cell across the band.
   * - 2
     - ``zs_inv_1``, input high. With the case limits in a fixed order, an
       opposing |VT| above 0.6 V makes Case 2 impossible.
     - critical
     - Cases named by what conducts, limits sorted per polarity, the same
       rule in the estimator and the playback. |VT| is taken where the node is
       its own |VT| past the rail (0.48 V and 0.58 V for ``zs_inv_1``); held
       at the rail it reads 0.74 V and 0.77 V, which would hide Case 2.
     - ``ModelCases`` tests with |VT| on both sides of 0.6 V; Case 2 points
       found by ngspice bisection in the playback.
   * - 3
     - A knee above VDD/2, or a load that keeps the node below the knee.
     - serious
     - VGM, t1 and t2 from equation 3 when it peaks below Vdsat, t2 on the
       linear branch below the knee.
     - ``ModelEstimate`` tests against node mode with the knee at 1.2 V and
       with a 50 fF load.
   * - 4
     - Playback at 60 C on tt while signoff's header carries 25 C.
     - serious
     - Unseen temperatures through the rows' ``at = {temp = [...]}``. The
       bench prints the temperature it ran at beside the table's and fails on
       a mismatch.
     - The check is in the playback now. The rows at 0, 60 and 110 C come
       with the temperature grid, which is on the pending list.
   * - 5
     - CI on a clean clone with two cores runs past 60 minutes.
     - critical
     - CI rebuilds a fixed sample, faults use a focused command, drives use
       ``m = k``, and the budget is measured.
     - ``doc/budget.md``.
   * - 6
     - ``zs_inv_8`` at 20 fF and 50 fF has a Qcrit above 500 fC.
     - serious
     - Load and charge axes scale with the drive.
     - ``TableGrid`` tests on drive 8, and ``zs_inv_8`` in the playback.
   * - 7
     - ``zs_nand2_1`` with state 11 left out makes the gate's minimum look
       safer.
     - serious
     - With a state left out, the minimum is marked incomplete and names the
       missing state.
     - ``ModelCases`` tests of the gate minimum with the least state removed.
   * - 8
     - Tau_alpha 60 ps and tau_beta 45 ps on a grid with only tau_beta below
       tau_alpha, and 0/0 at equal time constants.
     - serious
     - Full rectangular tau grid, the limit form at equality and a series
       within 1% of it.
     - ``ModelStrike`` and ``ModelClosedForm`` tests at equality and within
       1%, ``TableGrid`` test of the diagonal.
   * - 9
     - NAND3 nfet length doubled, judged against tables rebuilt from the
       patched netlist.
     - serious
     - The netlist fault is judged against committed views.
     - The NAND3 cells and their fault are on the pending list.
   * - 10
     - At 300 fC a 1x inverter with 5 fF peaks at 3.0 V, past a table that
       ends at VDD + 1.0 V.
     - serious
     - Stack tables from -2.0 V to VDD + 2.0 V, and a point whose peak leaves
       the table is refused.
     - ``ModelEstimate`` test of a peak past the table, and the refused rows
       of the SEU tables.
   * - 11
     - The locked rows judge only tt at 25 C, so ss, ff and the unseen
       temperatures would ship ungated.
     - serious
     - Our own copies of the four rows for each corner and for 0, 60 and
       110 C, and a failure when an expected run is missing.
     - Not built yet: the ss and ff corners and the temperature grid stand on
       the pending list with this rule.
   * - 12
     - The band removed Case 1 and Case 2 points that the locked rows do not
       exempt.
     - serious
     - The band covers only points whose model peak is in Case 3 or Case 4.
       Every Case 1 and Case 2 point gets a width and is counted, by the
       direct run's case, in the two 10% rows.
     - ``ModelCases`` band tests, and the playback's Case 1 and Case 2 rows.
   * - 13
     - Only one cell per kind is played back, so a table writer that scales
       the charge axis but not the load passes at k = 1.
     - serious
     - Every written table is played back, drive 8 included.
     - The playback runs all four inverters, ``zs_inv_8`` among them.
   * - 14
     - The band as a permanent pending row means no release can ever be cut.
     - serious
     - The band is a finished output class with Qcrit and the glitch flag.
       Its worst width error is stated in the reports, and it stands on the
       pending list only while the measured Qcrit error misses delta.
     - The ``qcrit_delta`` row of ``signoff/zoset.toml``.
