Design review findings
======================

The first review of the architecture found the ten cases below, and a second
reading of the plan against the specification added four more (rows 11 to 14).
A review of the built inverters, filed as an issue, added rows 15 to 22, and the second round of the plan review in the architecture's own design
review (its findings 11 to 17) gives rows 23 to 29. Rows 30 to 37 come from
trying the inverters as a new user would, from the README alone, and rows 38 to 42
from building the NAND2, NOR2 and NAND3 cells. Rows 43 to 46 are the third round
of the architecture's design review (its findings 18 to 21), on the output's
charge curve, and rows 47 to 60 come from trying the tool as a new user would
and reading its code for what the proof claims, filed as an issue. Row 61 comes
from the trial of Yosys and OpenSTA on the Liberty, filed with the flow. Each row names the test or
run that covers it here, or the part of the work that will cover it where that
part is not built yet.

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
       opposing \|VT\| above 0.6 V makes Case 2 impossible.
     - critical
     - Cases named by what conducts, limits sorted per polarity, the same
       rule in the estimator and the playback. \|VT\| is taken where the node is
       its own \|VT\| past the rail (0.48 V and 0.58 V for ``zs_inv_1``); held
       at the rail it reads 0.74 V and 0.77 V, which would hide Case 2.
     - ``ModelCases`` tests with \|VT\| on both sides of 0.6 V; Case 2 points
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
     - ``ModelCases`` tests of the gate minimum with the least state removed,
       and the gate's Qcrit of every NAND2, NOR2 and NAND3 table row over its
       four or eight states,
       and ``PlaybackStates.GateQcritWithAStateLeftOutIsIncompleteAndNamed``
       for the playback, which lists such a gate apart and judges it nowhere.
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
     - The ``[[fault]]`` entry ``nand3_length`` (``fails = "arcs"``), which
       doubles the nfet length in ``zs_nand3_1``.
   * - 10
     - At 300 fC a 1x inverter with 5 fF peaks at 3.0 V, past a table that
       ends at VDD + 1.0 V.
     - serious
     - Stack tables from -2.0 V to VDD + 2.0 V or further (row 33), and a
       strike whose peak current the clamp at the table's end does not carry
       is refused by every mode.
     - ``ModelEstimate.PeakPastTheTableThrows`` and
       ``ModelEstimate.EveryModeRefusesTheSamePoints``.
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
     - ``make playback-full``, which ``make run`` calls, plays back the
       tables of all 16 cells (``doc/playback_full.md``), and CI's bench
       plays ``zs_nand3_8``.
   * - 14
     - The band as a permanent pending row means no release can ever be cut.
     - serious
     - The band is a finished output class with Qcrit and the glitch flag.
       Its worst width error is stated in the reports, and it stands on the
       pending list only while the measured Qcrit error misses delta.
     - The ``qcrit_delta`` row of ``signoff/zoset.toml``.
   * - 15
     - ``zs_inv_1``, 5 fF, 150/50 ps: A=1 flips at 77.30 fC and A=0 at
       44.17 fC, and no output named 44.17 fC (A=0) as the gate's Qcrit.
     - serious
     - Every table row holds the gate's Qcrit at its load and pulse shape
       with the state that sets it, ``zoset estimate`` and ``zoset lookup``
       print it, and the playback compares the model's least state with the
       least of the ngspice bisections, both named, in ``qcrit_ratio``.
     - ``TableBuild.GateQcritIsTheLeastOfTheStates``,
       ``TableLookup.GateQcritOffTheGridInEachAxis``,
       ``PlaybackJudge.GateQcritTakesTheLeastStateOnEachSide``,
       ``PlaybackStates.GateQcritTakesTheLeastOfFourStatesInEitherOrder``,
       and the gate table of the playback report.
   * - 16
     - 10 of 18 lookups of ``zs_inv_1`` were refused and skipped, so a
       lookup that refused everything would still pass.
     - serious
     - Lookup charges are drawn only inside grid cells wholly on one side of
       the band, on shapes shared by the cell's states. Counts are kept per
       cell and state, each case that exists needs 5 judged points, the
       lookups 5 of their own, and refused and dropped points are counted
       and named. The bench fails on a short count.
     - ``PlaybackFigures.EachCountOneShortFails``,
       ``PlaybackFigures.CountsAtTheirMinimumPass``,
       ``PlaybackDraw.LookupChargesLieInsideOneSidedIntervals``, and the
       count table of the playback report.
   * - 17
     - Case 3 and Case 4 were reported as one figure, and 55 of 80 points
       behind it were Case 4 points at zero width.
     - minor
     - Case 3 and Case 4 are printed apart beside the locked figure, and a
       Case 3 point counts only with a nonzero direct width.
     - ``PlaybackJudge.CaseThreeWithoutDirectWidthIsNotCounted``.
   * - 18
     - delta and the Case 1 and Case 2 bounds were set from the seed-1
       playback that judges them.
     - serious
     - ``make calibrate`` plays back five seeds that CI never uses with more
       shapes per cell, states each figure as the worst plus the spread of
       the per-seed worst values, and writes it into
       ``signoff/zoset.toml``. The Qcrit accuracy is held as a ratio of
       max(delta Qcrit, 1 fC).
     - ``PlaybackStatement`` and ``PlaybackCalibrate`` tests, and
       ``doc/calibration.md``.
   * - 19
     - ``zs_inv_1`` A=1, 23.957 fF, 110.73 fC, 40.22/22.80 ps: the lookup is
       5.7% off in Case 1. ``zs_inv_2`` A=1, 6 fF, 150 fC, 150/50 ps lies in
       the band, with the estimate 33.53 ps against 40.65 ps in ngspice.
     - serious
     - Both are kept in ``tests/cases/kept_points.csv`` and played back on
       every run, apart from the drawn points. A kept case that misses its
       stated figure must stand in ``signoff/pending`` as ``kept:NAME``, and
       one that meets it must leave.
     - ``PlaybackJudge.KeptMissNotPendingIsAProblem``,
       ``PlaybackJudge.KeptCaseMeetingItsFigureMustLeavePending``, and the
       kept-case table of the playback report.
   * - 20
     - The ``charge_in_pc`` fault was caught only because 150 fC read as
       150 pC matched no row of the committed table.
     - serious
     - SEU tables are read through the units of their header, so the
       committed rows and the point list are read alike. The focused check
       then compares the committed widths with direct runs at the charge it
       read, and the committed Qcrit with an ngspice bisection started from
       the model's own Qcrit.
     - ``TableCsv.FiguresAreReadThroughTheHeaderUnits`` and the
       ``charge_in_pc`` fault entry.
   * - 21
     - Two mutants survived: the report's histogram reading each bin one row
       off, and the charges just past the band moved from (1 + 10 delta) to
       (2 + 10 delta) times Qcrit.
     - minor
     - Both are functions with tests of their own.
     - ``PlaybackFigures.EdgeValuesFallInTheLowerBin``,
       ``PlaybackDraw.PastBandChargesAtTwoPercent`` and
       ``PlaybackDraw.PastBandChargesAtTheFloor``.
   * - 22
     - The grid figures came from a program that the repository does not
       keep, and the tau_beta pair from a deck outside it.
     - minor
     - ``zoset probe`` (``make probe``) scores lookup against the model for a
       seed, and ``decks/tau_beta_pair.sp`` runs both strikes in one session.
     - ``TableProbe`` tests and
       ``SpiceTauBeta.DroppedTermMovesPeakAndWidthFarPastTheBound``.
   * - 23
     - One cell per kind at three corners and three temperatures, with a
       bisection of its own for every off-grid point, needs 48 to 76 minutes
       of playback on two cores.
     - critical
     - Charges of a state share a few shapes, one bisection serves each, and
       it starts within 10% of the model's Qcrit.
     - ``PlaybackDirect.BisectionStartsWithinTenPercentOfTheModel``. The
       per-corner measurement comes with the corners, which are on the
       pending list.
   * - 24
     - ``zs_inv_1``, 1 fF, 10/10 ps: Qcrit near 10 fC, where a 0.6 fC error
       meets the specification but fails a row held in percent.
     - serious
     - The stated accuracy takes the form max(delta Qcrit, 1 fC), and the
       band runs from Qcrit - e to Qcrit + 10e with that e.
     - ``ModelCases.ThresholdBandWithTheFloor`` and
       ``PlaybackFigures.QcritDeltaRatioFollowsTheOneFemtocoulombFloor``.
   * - 25
     - ``zs_nand3_1`` with one state in node mode: the gate's Qcrit would be
       incomplete in every row, and a second table file would collide.
     - serious
     - One table per cell, corner and temperature with the mode on every
       row, and the gate's minimum over every state that a judged mode
       serves.
     - ``TableBuild.EveryRowFitsItsSideOfTheBand`` (one state in node mode,
       every row with a complete gate figure).
   * - 26
     - A landing that changes nothing in accuracy draws a new worst point
       above the calibration's worst with chance N/(N + M).
     - serious
     - Each stated figure is the calibration's worst plus the spread of the
       per-seed worst values, restated only through ``make calibrate``.
     - ``PlaybackStatement.WorstPlusSpreadRoundedUpToHalfAPercent`` and
       ``doc/calibration.md``.
   * - 27
     - A state whose opposing \|VT\| is 0.58 V has a Case 2 window of about
       0.5 fC, which drawn points hit once in a thousand.
     - serious
     - Case 2 points are placed by an ngspice bisection of the charge aimed
       at the window, on every shape, and only they count for Case 2.
     - The Case 2 column of the playback's count table.
   * - 28
     - Shards on a shared disk with a lock on the whole build folder wait on
       each other.
     - minor
     - The lock covers the run folders only, and the cache is written by
       content hash through a temporary name.
     - ``SpiceLock.SecondProcessStopsNamingTheHolder`` and
       ``SpiceCache.PartialNamesDifferByThreadAndProcess``.
   * - 29
     - The NAND3 length fault in a copy: the NAND3 tables are refused as
       stale, which signoff counts as a crash.
     - minor
     - The fault is caught by signoff's arcs on the committed Liberty.
     - The ``[[fault]]`` entry ``nand3_length``, judged by signoff's
       ``arcs`` check alone.
   * - 30
     - The nfet of ``zs_inv_1`` narrowed from 0.65 to 0.42 um: ``zoset
       estimate`` still printed 308.926 ps and 77.296 fC from the old device
       table, and ``zoset table`` wrote the old netlist hash.
     - serious
     - Every reader of a device table or an SEU table compares the stored
       netlist hash with ``cells/spice/CELL.sp`` and refuses a stale file,
       naming the command that renews it. The cache key holds the content
       hash of every model file that the corner's section includes.
     - ``StaleInputs`` and ``SpiceModels`` tests.
   * - 31
     - ``zoset table --cells zs_inv_1,foo`` wrote the first table before it
       failed on ``foo``, ``zoset liberty --out`` an existing folder left
       ``out_lib.part`` after the whole grid, and the playback wrote its
       header before refusing.
     - serious
     - Every name, path and input is checked before the first run or write,
       and every file goes through a temporary name in its own folder. The
       tables of one command are renamed into place together or not at all.
     - ``CommandChecks``, ``TableBatch``, ``PlaybackCheck`` and
       ``CommonFiles`` tests.
   * - 32
     - Two ``zoset`` processes on one build folder both ran in
       ``build/run/w00``, and one failed on a cut log.
     - serious
     - The first ngspice run of a process locks its run folders, and a
       second process stops with a message that names the holder.
     - ``SpiceLock.SecondProcessStopsNamingTheHolder``.
   * - 33
     - Each default table had 6,140 of 101,400 rows refused, because the
       stack tables ended at 3.8 V and ``zs_inv_1`` A=1 with 2.155 fF,
       688.78 fC and 84.6/44.0 ps peaks at 3.876 V.
     - serious
     - Each sweep goes on past the rail, at most 200 steps of 0.1 V, until
       every state's clamp carries the peak of the largest strike of the
       cell's grid (36.8 mA for the 1x cells, reached at -6.8 V and 13.6 V).
     - ``CharacteriseClamp`` tests, the kept cases ``inv1_past_rail_*`` and
       ``inv1_grid_corner_*``, and the refused-row count in the README.
   * - 34
     - ``characterise --temps 25C,200C`` wrote ``"extrapolated": false``, and
       ``--temps=-300C`` reached ngspice before failing.
     - minor
     - A temperature outside -40 to 125 C is marked extrapolated in the
       device table, the SEU table's header and rows, and the output of
       ``estimate`` and ``lookup``. A temperature below absolute zero is
       refused when it is parsed.
     - ``CharacteriseTemperature.OutsideMinus40To125IsExtrapolated``,
       ``CharacteriseParse.SessionOutsideTheTemperatureGridIsExtrapolated``
       and ``CommonUnits.Temperatures``.
   * - 35
     - ``zoset estimate`` printed the peak of ``zs_inv_1`` A=0 as 2.19 V,
       where the output fell to -0.393 V, and a no-glitch crossing read
       0.000 ps in one output, nan in another and empty in a third.
     - minor
     - The peak is printed as the output node's voltage, and every CSV
       leaves the crossings of a point without a glitch empty with a width
       of 0, while the text says ``t1 none t2 none``.
     - ``CliAnswers.NodeVoltageOfAnOutputHeldHighIsMirrored``,
       ``CliAnswers.CsvOfNoGlitchHasEmptyCrossingsAndZeroWidth`` and
       ``PlaybackPoints.NoGlitchHasEmptyCrossingsAndThePeakIsTheNodeVoltage``.
   * - 36
     - A program could read neither many points at once nor a refusal as
       data, and a lookup inside the band said nothing of it.
     - minor
     - ``--points FILE`` and ``--format csv`` for ``estimate`` and
       ``lookup``, one answer row per point with its refusal reason, and a
       ``band`` column in both.
     - ``CliPoints``, ``CliRequest`` and
       ``TableLookup.BandIsFlaggedAroundTheInterpolatedQcrit``.
   * - 37
     - Options without descriptions or defaults, no ``--version``, an
       unknown subcommand reported as a stray argument, the device-table
       folder ``tt_025`` beside the SEU folder ``tt_025C``, and the Liberty
       step silent for 139 s.
     - minor
     - Every option has a description and its default, ``--version``
       answers, an unknown subcommand is named, both folders are spelled
       by one function, and the long stages print progress by count to
       stderr.
     - ``CliCommand`` tests,
       ``CharacteriseIoPath.DeviceTablesAndSeuTablesShareTheFolderName`` and
       ``CommonProgress`` tests.
   * - 38
     - ``zs_nand2_1`` in ``A&!B`` holds its output high with XMNA on at the
       output and XMNB off below it. A \|VT\| read on the opposing device at
       the output reads a device that is already on, so the case limits
       would come from the wrong device.
     - serious
     - Each device of the opposing stack turns on where its own overdrive,
       taken from the terminal that acts as the source, reaches zero past
       the rail, and the stack turns on with the last device of a series
       group and the first branch of a parallel one.
     - ``CharacteriseTurnOn.DeviceOverdriveFromTheTerminalThatActsAsSource``,
       ``CharacteriseStacks.SeriesTakesItsLastDeviceAndParallelItsFirstBranch``
       and ``CharacteriseKit.Nand2OfTheKitCharacterisesFromItsOwnNetlist``.
   * - 39
     - The list of served states read ``tt,zs_nand2_1,A=0,B=1,node,...`` as
       mode ``B=1``, because states held commas and the last field took
       the rest of the line.
     - serious
     - States are spelled as Liberty's ``when`` (``A&!B``), and every
       committed list is split on each comma with its field count checked.
     - ``CommonStates`` tests and ``TableModes`` with a quoted reason.
   * - 40
     - The characteriser knew a cell by a name pattern, so the kit's
       ``sky130_fd_sc_hd__nand2_1`` could not be characterised from its own
       netlist.
     - serious
     - A description of function, pins and stacks, checked against the
       netlist's connections and the function in every state.
     - ``Describe`` tests and
       ``CharacteriseKit.Nand2OfTheKitCharacterisesFromItsOwnNetlist``.
   * - 41
     - One characterisation session for every cell: four cells took 2 min
       on one worker, because ngspice's control loops slow down with every
       cell's vectors in one plot, and the other workers stood idle.
     - minor
     - One session per cell and temperature, and the opposing devices'
       values printed only past the rail that the node passes.
     - The characterise row of ``doc/budget.md``.
   * - 42
     - A state where a device that is on ties the node between a series
       pair to the output while the other device of the pair is off
       (``zs_nor2_1`` ``A&!B``, ``zs_nand2_1`` ``A&!B``, ``zs_nand3_1``
       ``A&B&!C``): the model's Qcrit lies 4% to 12% above ngspice's, in
       node mode as well, so the calibration could state no Qcrit accuracy
       within 5% while such states were served.
     - serious
     - Each such state that missed is left out of its table, or served by
       node mode where node mode meets the bounds, and stands in
       ``signoff/pending`` with its error. The charge curves of row 43 brought
       the Qcrit of these states within 0.9% of ngspice in the first full
       playback with them served (seed 201, commit 677e6c8), and the Case 3
       widths of the states that ``signoff/pending`` still lists stay open.
     - ``lib/seu/modes.csv``, the ``state:`` rows of ``signoff/pending``, the
       kept cases of these states, ``doc/playback_full.md`` and
       ``doc/calibration.md``.
   * - 43
     - ``zs_inv_1``, output low, 1 fF, a 1.8 V/ns ramp. A static current
       interpolated from the 0.1 V stack table under-subtracts where the
       stack bends, so the charge to VDD/2 comes out some 60% high, and at
       the clamp's onset a step's C can come out negative, which node mode
       divides by.
     - critical
     - The static current is swept on the ramp's own 10 mV steps and
       subtracted there. A curve with any C at or below zero fails the run,
       and C is held at its last value from the first step whose static
       current exceeds 50 times C times the ramp rate. The rate is 18 V/ns,
       where every state of the 16 cells resolves C up to 1.0 V or more past
       the far rail.
     - ``CharacteriseCurves`` (the hold just at and just past its limit, C at
       or below zero, lines off their voltage), ``CharacteriseRate.CurvesAtASecondRampRate``
       (the curves of ``zs_nand2_1`` at 18 and 9 V/ns),
       ``CharacteriseIo.MissingOrGarbledChargeCurveFails`` and
       ``ModelSpice.NodeModeOnTheChargeCurvesAgainstNgspice``.
   * - 44
     - The paper's pulse shape, the first lookup cell above the band. The
       width grows as the square root of Q - Qcrit, so interpolation in
       ln Q misses by some 5% from the curvature alone.
     - serious
     - In a grid cell whose corners are all Case 3 the lookup interpolates
       the squared width, linearly in Q.
     - ``TableLookupCase3`` on a table that follows the square-root law,
       with ``LogChargeRuleMissesTheLaw`` showing what the old rule gave.
   * - 45
     - ``zs_inv_1``, 1 fF, 1000 fC at 10/10 ps. The soft clamp carries the
       strike only 5 V to 12 V past the rail, where the devices are far
       outside the voltages their models hold for.
     - serious
     - A limit for the struck node past each rail from the range where the
       kit's SPICE models are valid, and the flag ``past_rating`` on every
       row and answer beyond it, counted apart in the playback.
     - ``ModelCases.RatingLimitAtTheLimitAndJustPastItInBothPolarities``,
       ``TableBuild.PastRatingAtTheLimitAndJustPastIt`` and
       ``PlaybackJudge.PointsPastTheRatingAreCountedApartPerState``.
   * - 46
     - The landings between the NAND cells and the flow write Liberty files
       that no Yosys run maps, and a bench that named kinds not built yet
       would name netlists that can't run.
     - moderate
     - The flow comes next in the order of work, and CI's bench holds a cell
       of every kind built so far and ``zs_nand3_8``.
     - ``PlaybackListsOfCells.CiBenchHoldsACellOfEveryKindAndTheLargestNand3``,
       and the ``flow`` bench of ``signoff/zoset.toml``, which maps, times and
       checks two designs on the committed and the rebuilt Liberty in every
       CI run (row 61).
   * - 47
     - ``zoset table --cells zs_nand3_8`` while the cell was left out wrote
       50,700 rows; only the Makefile's cell list kept it out.
     - serious
     - ``lib/seu/modes.csv`` can leave a whole cell out (state ``*``, mode
       ``none``, pending row ``cell:CORNER:CELL``), and ``zoset table`` refuses
       such a cell with exit 2, naming the list and the reason.
     - ``CommandLeftOut.TableRefusesACellLeftOutWhole``,
       ``CommandLeftOut.TableWritesNoRowOfALeftOutState``,
       ``TableModes.StarWithNoneLeavesTheWholeCellOut`` and
       ``TableModes.StarWithAModeOrBesideStatesThrows``.
   * - 48
     - ``zoset estimate`` on ``zs_nand2_1`` ``A&!B`` at 5 fF and 150 fC
       answered with exit 0 and no mark while the list gave its Qcrit 6.47%
       off, and on a held-back point of ``zs_nand3_4`` ``A&B&!C`` it gave a
       Qcrit 5.4% above ngspice with no mark.
     - serious
     - ``estimate`` reads the list (``--modes``) and answers a left-out state
       or cell only with the ``unproved`` column, a text line that gives the
       listed error, and exit code 4. The gate Qcrit over every state is marked
       unproved as well.
     - ``CommandLeftOut.EstimateMarksALeftOutStateUnproved``,
       ``CommandLeftOut.EstimateMarksACellLeftOutWholeUnproved``,
       ``CommandLeftOut.EstimateOnAServedCellAnswersWithExitZero``,
       ``CliAnswers.EstimateOfALeftOutStateIsAnsweredUnproved`` and
       ``CliRequest.UnprovedEstimatesExitWithFourAndRefusalsWithThree``.
   * - 49
     - ``lookup`` on ``zs_nor2_1`` at 5 fF and the paper's stimulus printed a
       gate Qcrit of 78.00 fC, flagged incomplete, against 27.22 fC for the
       gate in ngspice.
     - serious
     - Where a state is left out, ``gate_qcrit_fC`` and ``gate_state`` stay
       empty and the least Qcrit of the served states goes in
       ``served_min_qcrit_fC`` and ``served_min_state``, in the SEU table,
       ``lookup`` and ``estimate``. The playback checks the written columns.
     - ``CommandLeftOut.LookupGivesNoGateQcritWhereAStateIsLeftOut``,
       ``CliAnswers.IncompleteGateQcritIsNotWrittenAsTheGates``,
       ``TableCsv.GateQcritBesideMissingStatesThrows`` and
       ``PlaybackStates.TableGateQcritDespiteALeftOutStateIsAProblem``.
   * - 50
     - ``lookup`` sent the user to ``estimate`` for a misspelled state, a
       negative load and a zero charge, which ``estimate`` refuses too.
     - moderate
     - The hint names ``estimate`` only where it answers: outside the grid,
       across the band, and for a left-out state, where it says the answer is
       unproved.
     - ``CommandLeftOut.LookupNamesEstimateOnlyWhereItAnswers``,
       ``CommandLeftOut.LookupOfALeftOutStateSaysEstimateAnswersItUnproved``
       and ``TableLookup.ImpossibleValuesGetNoHint``.
   * - 51
     - A negative load was a refused point (exit 3) as an option and failed the
       whole points file (exit 2), an unknown cell failed the file, and a
       misspelled state was a refused row.
     - moderate
     - One check serves both routes. What is wrong with the point refuses it
       (exit 3), what is wrong with the input fails it (exit 2), as the
       README's exit-code table gives.
     - ``CommandLeftOut.BadValuesGetOneAnswerInBothRoutes`` and
       ``CliPoints.ValueOutOfRangeIsReadAndRefusedAsAPoint``.
   * - 52
     - A misspelled state was refused as ``zs_nand2_1 has no input state
       'AB'``, naming neither the cell's states nor their spelling.
     - minor
     - The refusal lists the cell's states in Liberty's spelling.
     - ``CommandLeftOut.MisspelledStateListsTheStates``.
   * - 53
     - 25 of the 41 kept cases got no direct run, those of left-out states
       refused in the drawing and those of cells outside the run only noted,
       while the README said every kept case is played back.
     - serious
     - Every kept case of a cell in the run is simulated, left-out states
       included, with the estimate in the state's mode on the model side, and
       those of left-out states are reported apart from the judged figures. A
       kept case of a cell that neither the run nor the full playback
       (``signoff/playback_full.toml``) covers fails the bench unless
       ``signoff/pending`` lists it as ``kept:NAME``.
     - ``PlaybackKeptLeftOut`` (``KeptCaseRunsInNgspice`` among them),
       ``PlaybackKeptCoverage``, ``PlaybackKeptCover`` and
       ``PlaybackStates.StateLeftOutNeedsNoPoints``.
   * - 54
     - The test of ``lib/seu/modes.csv`` passed with rows changed to ``A&B&!D``
       and ``B&!A``, and no test tied the rows to the ``state:`` rows of
       ``signoff/pending``.
     - moderate
     - The test reads every row through the cell's description and checks the
       list against the pending rows both ways.
     - ``TableModesCommitted.EveryRowNamesAStateOfItsCellAndStandsInThePendingL
       ist``, ``TableModesCommitted.ACopyWithAStateThatIsNotTheCellsFails`` and
       ``TableModesCommitted.ACopyWhoseListAndPendingDisagreeFails``.
   * - 55
     - The CI list test passed with no NAND3 in the bench, since it accepted
       any missing kind that ``signoff/pending`` listed.
     - moderate
     - The test requires a cell of every kind built and ``zs_nand3_8`` in CI's
       bench, with no exception.
     - ``PlaybackListsOfCells.CiBenchHoldsACellOfEveryKindAndTheLargestNand3``,
       which now reads the benches through the playback's own reader.
   * - 56
     - The kit NAND2 test bounded the turn-on of ``A&!B`` only to 0.4 to 0.8 V
       and restated the ``case_limits`` formula, while the README quoted 0.59
       V.
     - moderate
     - The turn-on is held to its measured 0.5896 V within 10 mV, beside a DC
       sweep of our own deck on the kit's netlist
       (``tests/cases/kit_nand2_turn_on.sp``), which gives 0.5893 V.
     - ``CharacteriseKit.Nand2OfTheKitCharacterisesFromItsOwnNetlist`` and
       ``CharacteriseKit.TurnOnDeckWithoutTheNetlistIsRefused``.
   * - 57
     - ``table.cpp`` and ``draw.cpp`` took the drive from the ``_k`` of the
       cell's name, while a cell is read through its description.
     - moderate
     - ``zoset table`` and ``zoset playback`` take the drive from
       ``cells/cells.json``, and the name parser is gone.
     - ``TableBatch.GridFollowsTheDescribedDriveAndNotTheName`` and
       ``PlaybackDraw.ShapesLieOnTheGridOfTheRunsDrive``.
   * - 58
     - A full playback's report named a commit although ``signoff/zoset.toml``
       had changes that were not committed.
     - moderate
     - ``make playback-full`` and ``make run`` refuse to start, naming the
       files, while ``git status`` shows any change.
     - ``MakePlaybackFull`` (five tests in a clone with stand-in tools).
   * - 59
     - The cell description lived in ``src/liberty``, so ``src/characterise``
       reached up into it while ``src/liberty`` read ``src/characterise``, and
       ``src/table`` reached up into ``src/playback`` for its error figures.
       ``characterise::summary()`` was called by no command.
     - minor
     - The description and the one netlist reader moved to ``src/cells``, the
       strike grid and the error figures to ``src/model``, so no include runs
       up a floor. ``zoset characterise --summary`` prints the per-state line.
     - ``farm-studio look`` (no arrow runs back up) and
       ``CharacteriseParse.SummaryHasOneLinePerStateWithItsFigures``.
   * - 60
     - The README had grown to 33.8 KB of method and verification detail.
     - minor
     - The README keeps the design, the commands, the command line and one
       results table, and the detail is in ``doc/method.md``,
       ``doc/verification.md`` and ``doc/usage.md``.
     - The README's own length, some 12 KB.
   * - 61
     - Yosys's default ``abc -liberty`` crashed on our Liberty (``&nf`` with
       no buffer), and OpenSTA's worst path of a mapped adder was sensitised
       by no input vector, so it could not be run in ngspice as reported.
     - moderate
     - ``flow/map.abc`` maps with ABC's ``map``, and the set keeps no buffer
       for the reason in ``doc/flow.md``. ``zoset paths`` finds a sensitising
       vector for each reported path by enumeration, runs those that have
       one and names the others.
     - ``FlowScripts.DefaultAbcScriptCrashesOnTheCommittedLiberty``,
       ``FlowScripts.DefaultAbcScriptMapsOnceTheLibertyHasABuffer``,
       ``FlowDesign.AReconvergentPathHasNoVector`` and the ``path_delay`` row
       of ``signoff/zoset.toml``.
   * - 62
     - Case 1 widths of stack states were 9% to 13% short at the grid's
       corner.
     - serious
     - In Case 1 the falling node takes C from the returning curve band by
       band.
     - ``ModelCurves.ConvergedReturnsThroughTheClampOnTheLocalCurve``, the
       grid-corner kept cases.
   * - 63
     - A miss left out one drive only, and mixed-case lookups missed.
     - serious
     - Drives are listed alike, and mixed cells are read at the point's
       charge over Qcrit.
     - ``TableModes.StateLeftOutOnOneDriveFails``, ``TableLookupMixed``, the
       scaled kept cases.
   * - 64
     - A Liberty cell passing at its centre missed 5.09% nearer its
       geometric centre.
     - moderate
     - A cell whose centre lies past half its bound is also checked at its
       geometric centre.
     - ``LibertyBetweenPoints``, ``LibertyGrid.CentrePastHalfItsBoundAsksForTheGeometricCentre``.
   * - 65
     - Lookups across the knee where the clamp takes over were up to 3.5%
       short.
     - serious
     - Charges on the E24 series, Case 1 and 2 cells read at the point's
       charge over Qcrit, a monotone cubic along each column.
     - ``TableCubic``, ``TableLookupMixed``, the knee kept cases.
   * - 66
     - Drives 4 and 8 served NAND2 ``A&!B`` widths up to 1.14 of bound just
       above a band that drive 1 covers.
     - serious
     - The band's floor is k fC on drive k, so each drive's band is the
       drive-1 band scaled.
     - ``ModelCases.ThresholdBandOfDriveKIsTheDriveOneBandScaled``, the edge
       kept cases.
   * - 67
     - Case 1 widths where the clamp sets in at the least load were 2.6%
       wide, past a stated bound drawn from no such point.
     - moderate
     - Every playback plays the grid's corner at the least load and 10/10
       ps, so the calibration states Case 1 and 2 from it.
     - ``PlaybackDraw.GridCornerIsNotPlayedTwice``, the onset kept cases.
