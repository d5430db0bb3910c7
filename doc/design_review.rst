Design review
=============

The first table holds the findings of the review of the architecture (R1 to
R15), each with the case that fails without its fix. The second holds the
cases of the second review of the plan that held. A row whose part is not built
yet names the row of ``signoff/pending`` that holds it.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - signoff copies the project with its ``build/``, and the copied CMake
       tree names the original sources, so a fault build rebuilds nothing and
       writes the same libraries.
     - serious
     - ``tests/faults/rebuild.sh`` configures ``build/fault`` inside the copy
       by a relative path, rewrites the corner libraries with that binary, and
       fails when no library changed.
     - signoff's ``faults`` check, whose fault builds print the shift of each
       corner library against the clean one.
   * - R2
     - Dropping one cubic length term moves delays by at most a few percent,
       so ``length_cubic`` may stay inside the bound.
     - serious
     - The patch names one index, and a test pins that the fit chooses it.
       The shift is measured over the whole grid at the length-end corners
       and reported. The model is not weakened to catch it.
     - ``reports/length_cubic.md`` and ``check_pinned_term``. signoff's
       ``faults`` check does not catch it (1.96 of the bound on inv_1 at
       ``slow_hot``, not among the sampled entries), so the miss stands in
       ``signoff/pending`` as ``luprox:faults:length_cubic``.
   * - R3
     - signoff's reference check finds no kit cell named ``luprox_*``, so the
       kit median is never measured.
     - serious
     - The hvt pfet and the kit's inv_1, nand2_1 and nor2_1 in
       ``signoff/kit.toml``.
     - Not built. Pending row ``luprox-todo:kit_median``.
   * - R4
     - 128 points with about 500 bias points each and hundreds of candidate
       fits take far longer than the fit's budget when every candidate is a
       full solve.
     - serious
     - Temperature is outside the polynomial (44 candidates). Candidates are
       screened from one parameter Jacobian per step with at most three
       Gauss–Newton steps. Ceres refits only the chosen set.
     - ``model_eval_bench``, and the time that ``luprox fit`` prints in CI.
   * - R5
     - Without a split budget the model, the solver, the interpolation and the
       reference step each used up the 5% bound.
     - serious
     - The split of the accuracy budget, temperature equations with process
       polynomials on their coefficients, an index chosen from a dense grid,
       and reference decks with a 2 ps maximum step.
     - signoff's ``arcs`` check at and between grid points at the six corners;
       ``Reference.InverterDelayMatchesNgspice``. The own validation at the
       unseen points is not built (``luprox-todo:unseen_points``).
   * - R6
     - A playback bound of 0.5% with no floor is 35 fs on a 7 ps entry.
     - serious
     - 0.5% or 0.2 ps, with equal step limits in both simulators.
     - Not built. Pending row ``luprox-todo:playback``.
   * - R7
     - After an edit of an included file the deck text is unchanged, so a
       stale cached result is reused.
     - serious
     - The cache key hashes every file the deck reads, found by following its
       ``.include``, ``.lib`` and ``osdi`` lines.
     - ``Cache.EditedIncludeIsAMiss``, ``Dependencies.FollowsIncludeLibAndOsdiLines``.
   * - R8
     - Netlists written under the point's label are not where signoff looks
       for a corner.
     - minor
     - Netlists and libraries of a signoff corner carry the corner's name.
     - signoff's ``logic`` and ``arcs`` checks.
   * - R9
     - ``wrdata`` prints 9 digits by default, coarser than a 1e-9 parity bound.
     - minor
     - ``numdgt=16`` in ``.spiceinit`` and a 1e-7 parity bound.
     - ``RunFolder.SpiceinitSetsOneThreadAndSixteenDigits``; the parity test
       itself is not built (``luprox-todo:playback``).
   * - R10
     - Threads summing partial costs in varying order change the last bits,
       and a near tie can then pick another index.
     - minor
     - One thread per solve, candidates in parallel gathered by index, ties
       broken by the lower index.
     - ``Search.SameModelFileWithOneAndFourWorkers``,
       ``GreedyPick.LowerObjectiveWinsInEitherOrder``.
   * - R11
     - ngspice logs only warnings for a failed operating point, falls back and
       exits 0.
     - minor
     - The reader fails on those warnings.
     - ``RunDeck.SingularDeckExitsZeroAndFails`` on
       ``tests/cases/spice/singular.sp``.
   * - R12
     - The off nfet draws about 1.8 pA, below a 10 pA floor, so every leakage
       point was dropped.
     - minor
     - Floor of 0.1 pA, and the junction conductance ``gjmin``.
     - The counts of points left out in ``reports/fit.md``,
       ``Floors.JustBelowAndJustAbove``, and signoff's leakage comparison.
   * - R13
     - A 7-point slew index missed by 5.4% between 0.25 and 0.6 ns.
     - serious
     - The index is chosen from a 24 × 24 dense grid so that bilinear
       interpolation meets 1% or 0.5 ps at every dense point.
     - ``Index.RelativeBoundJustPast``, ``Index.AbsoluteBoundJustPast``, and
       signoff's ``arcs`` check between points.
   * - R14
     - A Verilog model without ``specify`` fails signoff's ``liberty`` check.
     - minor
     - Each Verilog model has a ``specify`` block within its tables' range.
     - ``Specify.RangeJustPastFails``, ``Specify.CommittedModelsHaveEveryPath``,
       and signoff's ``liberty`` check.
   * - R15
     - The ``.lib`` statement takes 7 s to load.
     - minor
     - Decks write the ``tt`` section out as ``.include`` lines.
     - ``Kit.ReadsTheTtSection``, and the sweep time that ``luprox sweep``
       prints.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - C1
     - A library that drops one missed arc keeps the cell, which still maps in
       synthesis, so OpenSTA loses every path through the missing pin.
     - serious
     - A cell with any missed arc is left out of that library whole.
     - ``Liberty.ExcludedCellIsLeftOut``.
   * - C2
     - CI validating only the six corners would not see an error at an interior
       unseen point such as 0.165 µm and 85 °C.
     - serious
     - When ``luprox validate`` is built, CI validates all 34 unseen points.
     - Not built. The rule stands in the pending row
       ``luprox-todo:unseen_points``.
   * - C3
     - A 3% current error in one device moves the switching level, which sets
       the slow-input delays. An ngspice run of the inverter at the nominal
       point with the nfet scaled by 1.03 moved the switching level by
       −1.6 mV and the delay at a 1.5 ns input into 0.5 fF from −20.3 ps to
       −23.1 ps, past the 2 ps floor.
     - serious
     - The inverter's switching level is compared with ngspice at the six
       corners, to 0.864 mV (the model's 1.2 ps at the slowest ramp of the
       index), and the fit report gives the Id error at the switching level.
       The objective has no weighted gate-voltage term yet. Each corner
       misses by 1.3 to 5.4 mV and stands in ``signoff/pending``.
     - ``SwitchingLevel.InverterAgainstNgspiceAtEachCorner``,
       ``FitFigure.NominalIdAtTheSwitchingLevelAgainstNgspice``.
   * - C4
     - No stage read a validation result, so a row on the pending list changed
       nothing in the written library.
     - serious
     - ``luprox liberty`` reads ``config/exclusions.toml``, which
       ``scripts/exclusions_from_report.py`` writes from a signoff report of
       whole libraries. An entry for corner ``"*"`` holds at every point.
     - ``Liberty.ExcludedCellIsLeftOut``, ``Liberty.BadExclusionsFail`` and
       the generator's own test.
