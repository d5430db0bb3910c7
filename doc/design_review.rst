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
     - ``luprox playback --all-corners`` (``reports/playback.md``),
       ``CornerPlayback.InverterAgainstHalfTheSteps``, ``ModelShare.FloorJustPast``
       and ``SolverShare.FloorJustPast``. The corner playback runs in
       ``make check`` since the switch-over.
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
     - ``RunFolder.SpiceinitSetsOneThreadAndSixteenDigits``; the BSIM4
       parity tests of ``tests/model/bsim4_ngspice_test.cpp``.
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

Findings of the review of the BSIM4 change
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R16
     - About 110 candidates a step, 60-wide Jacobian rows, the inner
       diffusion nodes and the extraction stages put the BSIM4 fit near
       11,750 core-s at the first fit's cost per evaluation, 8 times its
       12-minute row on two cores.
     - serious
     - Step 2 scores each candidate by a 3 × 3 solve on the residuals and
       Jacobian in memory and fits only the best few. The fit row is sized
       from a benchmark of one full Jacobian per device.
     - ``bsim4_bench`` prints one evaluation in double and with the
       derivatives the fit uses in ``make check``, ``bsim4_jacobian_bench``
       one full Jacobian of each device, and the fit report each stage's
       time.
   * - R17
     - At a 2 ps maximum step and ``reltol=1e-4``, ngspice takes 49 ms an
       inverter transient and 117 ms a mux transient, so the validation row
       was sized on the wrong cost.
     - serious
     - The row is sized from per-cell benchmarks at the deck's settings, and
       the maximum step comes from a step-halving study.
     - Not built. Pending row ``luprox-todo:unseen_points``.
   * - R18
     - A card used in place of the kit without ``.option scale=1.0u`` reads
       ``l=0.15`` as 0.15 m, and a card without ``tnom`` runs at 27 °C.
     - serious
     - The card sets the scale option and states ``tnom``, ``binunit`` and
       every free parameter. The reader refuses a card that lacks any of
       them.
     - ``CardInNgspice.CppOnTheCardReadBackMatchesNgspice`` runs the C++
       against ngspice through a written card
       file with cell-style instance lines; the card reader's tests refuse a
       missing line, a garbled value and an unknown name.
   * - R19
     - At 0.18 µm the slope of the pfet's current in length changes by 40%
       (25 °C) to 56% (−40 °C), so a cubic in length leaves the pfet's
       on-current 0.6% to 0.9% off there.
     - minor
     - The kink is booked in the model's share of the budget, and the
       playback against the kit checks the pfet arcs at 0.18 µm.
     - The corner playback of ``make check`` runs every arc at 0.18 um
       against the kit.
   * - R20
     - ``ckappas``, ``bgidl`` and ``rsh`` have no derivative at their
       defaults, and ``rsh`` at 0 would leave the solver's inner nodes behind
       a conductance of 1/0.
     - minor
     - They stay off the free list until a residual asks for them, ``rsh``
       starts from the linear-region data, and the solver treats a zero outer
       resistance as a short.
     - ``Bsim4Solver.ZeroOuterResistanceIsAShort`` and
       ``Bsim4Solver.ShortIsTheLimitOfASmallResistance``; the fit report
       names the parameters without effect in its last stage.

Repairs found by using the landed flow
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - F1
     - A library written with ``--point`` held every cell, and the coordinates
       of a corner got round that corner's exclusions.
     - serious
     - A point that equals a corner takes its exclusions, and any other point
       leaves out every cell that misses at any corner.
     - ``Exclusions.PointEqualToACornerTakesItsEntries``,
       ``Exclusions.NeverValidatedPointLosesEveryCellThatMisses``.
   * - F2
     - ``make`` rewrote the committed ``reports/fit.md`` without its ablation
       section, so the main job left the tree dirty.
     - minor
     - The main job writes its reports under ``build/reports/``, and only
       ``make reports`` rewrites the committed ones.
     - ``git status`` after ``WORKERS=4 make`` on a clean copy.
   * - F3
     - ``fall_power`` was negative at most entries, because the input's own
       charge returns to VPWR through the pfet's gate-to-source and
       gate-to-body capacitance (−1.42 fC of −1.19 fC net at a 50 ps input
       into 0.5 fF on the inverter at nominal, ``supply_charge_bench``).
     - serious
     - The input pin's own share is booked as the pin's ``internal_power``,
       and each arc holds the rest, so the two add up to the edge's supply
       energy less leakage and load.
     - ``Energy.InverterEdgeAgainstItsCurrents``, which integrates the
       simulated supply and input currents itself.
   * - F4
     - ``luprox netlist`` took only corners, so a point library had no
       netlists to run in ngspice beside it.
     - minor
     - ``luprox netlist --point`` writes the netlists under the library's
       label.
     - ``Netlist.PointNetlistsSitInTheLibraryFolderAndReadBack``.
   * - F5
     - Two test processes that share the work root ran their ngspice decks in
       one folder, ``runs/delvto_0``, so one removed the other's output and
       ``Netlist.ThresholdShiftReadsBackOnEveryDevice`` failed in CI with
       "ngspice wrote no delvto.txt".
     - serious
     - A process locks each run folder it takes until it exits, and takes
       ``NAME.1``, ``NAME.2`` and so on where another process holds ``NAME``.
       The delvto factor is staged under a name with the process id.
     - ``RunFolder.HeldFolderIsPassedOverAndKept``,
       ``RunFolder.SecondProcessTakesAnotherFolder``,
       ``RunFolder.EveryFolderHeldFails``; ``ctest -j32`` three times on this
       machine, 193 of 193 each time.
   * - F6
     - At Vds = 0 the model set Vdseff and every derivative of it to zero,
       where bsim4v5 keeps its derivative by Vds. A device at rest had no
       drain conductance in the solver, and Cd at Vgs 1.8 V and Vds 0 of the
       training deck missed ngspice by 24% to 28%.
     - serious
     - At Vds = 0 Vdseff keeps its partial derivative by Vds (the I-V form by
       projection off the directions of Vgs and Vbs, the charge form by its
       slope at fixed VdsatCV).
     - ``Bsim4Model.ConductanceAtZeroVdsIsTheForwardSlope``,
       ``OuterResistance/Bsim4Terminal.*``.
   * - F7
     - Halving ngspice's step from a coarse start can settle on a plateau:
       the NOR2 B to Y rise at 5 ps into 0.5 fF gave the same delay at 8 and
       4 ps (within 0.017 ps), and 0.42 ps more at 1 ps (0.71 of the solver's
       bound).
     - serious
     - An entry at the 0.2 ps floor starts at 1 ps, and an entry whose solver
       bound is 2 or 4 times the floor starts at 2 or 4 ps, never higher. A
       full run from 1 ps agreed within 0.062 of the bound at every entry.
     - ``CornerPlayback.StartScaleFollowsTheTighterBound`` and the settling
       steps that ``reports/playback.md`` lists.

Review of the built BSIM4 change
--------------------------------

One fresh reviewer, who saw only the requirements of the change, the
architecture and the user guide, worked cases through the built change with
short runs of ngspice, OpenSTA and luprox.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - B1
     - At equal 10 ps maximum steps, ngspice's own step error is what the
       playback measures: the NOR2 A→Y fall slew at 10 ps into 0.5 fF is
       21.963 ps in the solver, 22.942 ps in ngspice at 10 ps and 21.960 ps
       in ngspice at 1 ps (4.89 of the solver's bound).
     - serious
     - The solver runs at its own step, and ngspice is the reference once
       halving its step from 1 ps moves delay and slew by less than a tenth
       of the solver's bound. A reference that still moves after four
       halvings fails the run. The share at equal steps is printed beside it.
     - ``Playback.InverterAgainstTheConvergedReference``,
       ``Playback.StepConvergedJustInsideAndJustPast``,
       ``Playback.ReferenceThatNeverSettlesFails`` and
       ``reports/playback_hand_card.md``.
   * - B2
     - The exclusions measured on the first model let a BSIM4 library keep
       ``luprox_inv_1`` at ``slow_hot`` with the first model's reasons.
     - serious
     - ``config/exclusions.toml`` names the device model its entries were
       measured on, and on another model no point counts as validated. A tie
       to one fitted model rather than to its family is not built, because
       the switch-over to BSIM4 rewrites the exclusions from its own fit.
     - ``CardCommand.ExclusionsOfTheFirstModelValidateNoBsim4Point`` and the
       refusals of a file without a model or with an unknown one.
   * - B3
     - A card for L = 0.21 µm runs an instance of any L and W, and ``nf=2``
       gives the current of one finger.
     - serious
     - Each model is binned to the card's length and the type's width, and
       more than one finger falls outside the bin, so ngspice stops. The card
       records its length, and playback takes the length from it.
     - The card tests in ``card_test.cpp`` and ``card_ngspice_test.cpp``.
   * - B4
     - ``l=0.1654,dvtn=0.0404,temp=85.4`` and ``l=0.165,dvtn=0.04,temp=85``
       share the label ``l165_n040_p020_t085``, so one run overwrites the
       other's files.
     - minor
     - A point off the label's grid of 1 nm, 1 mV and 1 °C is refused.
     - ``PointOptions.LabelGridJustInsideAndJustPast``,
       ``netlist_point_off_the_label_grid``.
   * - B5
     - The user guide's example point keeps no cell, so ``luprox liberty``
       wrote nothing and exited 0.
     - minor
     - A library asked for by name that would keep no cell fails with each
       cell's reason, before any characterisation. The guide says so.
     - ``liberty_point_without_cells``.
   * - B6
     - Only the six corners count as validated, so a cell that passes there
       is kept at every interior point.
     - minor
     - ``luprox validate`` at the 34 unseen points feeds the exclusions.
     - Not built. Pending row ``luprox-todo:unseen_points``.
   * - B7
     - A BSIM4 library of ``luprox_nand2_1`` stops on a Verilog delay of
       0.108 ns outside its tables (0.113 to 2.289 ns).
     - minor
     - The test models' ``specify`` delays are 100 ps, inside the BSIM4
       tables of the small test index.
     - ``Specify.DelaysInNanoseconds``, ``Specify.RangeJustPastFails``.
   * - B8
     - The time ratio of ngspice to the solver ranged from 1.13 to 2.32
       between runs.
     - minor
     - The playback prints median times per transient and ngspice's start-up
       with the card, and the ratio with and without the start-up.
     - The playback of ``make check``.
   * - B9
     - The README gave no run times.
     - minor
     - The README gives the times of ``make`` and ``make check`` on two cores
       from a clean clone.
     - The clean-clone runs named in the README.
   * - B10
     - Reverse Vds was tested only down to −0.2 V, while a transmission gate
       sees −1.8 V.
     - minor
     - The comparison with ngspice adds Vds from −1.8 V to 0 at a body bias of
       −1.8 V, which is a gate whose outer terminal sits at the supply.
     - ``Bsim4Ngspice.HandCardsAgreeWithBsim4v5``.

Decisions of the BSIM4 extraction
---------------------------------

These rows hold the choices that the staged fit makes where the plan is
silent or where its first reading failed on the kit's data. Each names the
failing case that was measured on the training sweeps.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - X1
     - With every coefficient at zero the eight points nearest the nominal
       process differ by up to 30 mV of threshold, and the subthreshold
       stage ended at a log objective of 0.52 (about 50% RMS) on the nfet.
     - serious
     - The vth0 term on the threshold deviation starts at a1 = h (the pfet's
       vth0 moves away from zero), which is the deviation's own definition;
       the search and the refits move it like any other term.
     - The fit log of ``bsim4_fit_bench``; the fit report states the start.
   * - X2
     - A stage fitted on its own biases traded away the regions before it:
       after the subthreshold stage the nfet's strong-inversion current was
       50% low and the series-resistance stage drove rsh to 7630 ohm.
     - serious
     - Each stage keeps the biases and quantities of the stages before it
       in its data, and frees only its own parameters.
     - ``Bsim4Stages.RecoverTheHandCardsDrainCurrent``.
   * - X3
     - Fixed stage windows (Vgs from 0.75 V) lay near the pfet's threshold,
       and with the degradation free from the start the pfet's linear region
       fitted best with u0 = 0.0006 and a near-zero mobility denominator.
     - serious
     - The windows follow the threshold of the data by linear extrapolation
       at the largest gm; vth0 and u0 are fitted alone first, then ua and ub
       with rsh.
     - The fit log of ``bsim4_fit_bench``; ``Bsim4Stages.*``.
   * - X4
     - A stage whose parameters have no effect on its data returned the
       defaults without a word.
     - serious
     - A stage with no data of its own, or with a parameter whose Jacobian
       column is zero on its data, fails and names them. The last stage,
       which frees every parameter together, names the parameters that an
       earlier stage left without effect (rdsw at 0 leaves prwg and prwb
       none) and keeps them.
     - ``Bsim4Stages.ParametersWithoutEffectAreNamed``.
   * - X5
     - A full Jacobian of one device over every training bias takes 25 s on
       two cores with the inner nodes solved (``make check`` of the
       clean-clone run of 36acbd8), so a search over every bias does not fit
       the budget.
     - minor
     - The last stage and the search run on every eighth bias of each
       point, the last refit on every bias, with iteration limits by count.
     - ``bsim4_jacobian_bench``; the fit's time in its report.
   * - X6
     - The pfet's threshold rises from 0.77 V to 0.99 V with 1.8 V of body
       bias, so windows from the threshold at zero body bias put its
       subthreshold current into the body-effect and series-resistance
       stages, with errors of 100% to 400% there.
     - serious
     - The threshold is extrapolated at each body bias of the data, and each
       window follows it, straight between the body biases.
     - ``Bsim4Stages.ThresholdBetweenBodyBiases`` (the last interval, both
       ends, no estimate at zero body bias); the fit log.
   * - X7
     - At Vgs 0 and 0.15 V the pfet's current is leakage (it grows 4 times
       from Vgs 0 to 0.15 V at Vds 1.8 V), which the subthreshold and DIBL
       stages followed with eta0 at its bound of 5.
     - serious
     - The subthreshold windows take a current only from ten times the
       off-state current of its curve (Id at Vgs 0, the same Vds and Vbs).
     - ``Bsim4Stages.SubthresholdWindowLeavesLeakageOut`` (just past the
       ratio on both sides, no off-state current);
       ``Floors.OffStateCurrentOfEachCurve``.
   * - X8
     - The refits of the search start from Ceres' trust radius of 1e4 with
       four iterations, and every step of the pfet's search was rejected:
       after drout(length) the refit left the objective at 0.290581 to the
       digit, and the search stopped after one index.
     - serious
     - The candidate fits, the step refits and the last refit start from a
       radius of 1 in the scaled unknowns; the stages keep 1e4. A screened
       candidate whose fit does not lower the objective gives way to the
       next, up to six a step.
     - The fit log of ``luprox fit --model bsim4`` (the pfet's search keeps
       seven indices).
   * - X9
     - Ceres asks for the Jacobian again at the same unknowns after it
       accepts a step, and each request solved every point again: two full
       Jacobians an iteration.
     - minor
     - The evaluation cache answers a request at the same unknowns from
       what it holds.
     - The stage times in the fit report (the nfet's last stage 145 s before,
       52 s after, on the same data).
   * - X10
     - The pfet's nominal stages fit eight points near the nominal process,
       and their result carries badly to the 128 training points: the last
       stage starts at an objective of 26 to 46, and its 16 iterations
       decide the outcome (40 iterations end at 0.283 instead of 0.371).
       Found by a helper's trials in a scratch copy of the fit.
     - serious
     - Not changed yet. In those trials, a first stage that frees ``toxe``
       with ``dlc`` on the strong-inversion Cg over every length (it finds
       4.18 nm), with the subthreshold windows run up to the threshold,
       lowered the pfet's relative RMS Id to 10.94% and 14.46% (training
       and unseen, from 13.14% and 17.51%) and gds to 17.51% and 20.55% in
       a full pfet fit. Freeing ``toxe`` without the window made it far
       worse (52.6% Id). The nfet was not refitted with it and the full test
       suite was not run, so it is not adopted.
     - None in the project, because the trials ran in a scratch copy.

Review of the BSIM4 extraction
------------------------------

One fresh reviewer read the plan, the issue and the extraction code with
the fit logs of two runs, and ran no fit. Its ten findings follow, with what
was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - E1
     - Each step's refit also continues the nominal fit, so the 1% rule kept
       pfet rdsw(threshold), whose own fit removed nothing (0.169701 against
       0.169699), with a logged gain of 19.4%.
     - serious
     - A step is kept on the gain of its index fitted alone. The last stage
       still stops at its iteration count, not at convergence.
     - The fit log and report of ``luprox fit``. The last stage is not run
       to convergence: its 16 iterations took 168 s (nfet) and 206 s (pfet)
       on two cores in the clean-clone CI run of c8af247, and the fit
       already misses its budget, so more iterations wait for a faster
       Jacobian (``luprox-todo:bsim4_fit_report``).
   * - E2
     - Stages end with parameters at a bound or without effect (pfet dsub,
       eta0 and etab; rdsw at 0, which leaves prwg and prwb none), and only
       the start of a stage is checked.
     - serious
     - The log and the report give, after each stage, its parameters that
       ended at a bound, and the parameters that had no effect in the last
       stage. A stage does not stop on them: that needs a rule for what the
       next stage then frees, which is not written
       (``luprox-todo:bsim4_fit_report``).
     - ``Bsim4Stages.ParametersAtABound`` (both bounds, rsh at its lowest,
       just inside); the stage table of ``reports/fit.md``.
   * - E3
     - The eight points nearest nominal barely span the length range, so rsh
       and rdsw part arbitrarily (pfet rsh from 166 to 1 ohm, then 1575 ohm).
     - serious
     - The series-resistance stage takes points by temperature alone, over
       the whole length range, and rsh left the mobility stage.
     - The fit log of ``luprox fit --model bsim4``.
   * - E4
     - Every eighth bias group left five Cg and five Cd biases a point, each
       a fifth of the objective.
     - serious
     - The subset keeps every Cg and Cd bias and every eighth DC bias.
     - ``Bsim4Search.SubsetKeepsEveryCapacitanceBias``.
   * - E5
     - The Jacobian benchmark ran with rsh = 0, so without the inner nodes,
       and the fit has no two-core time.
     - serious
     - The benchmark starts rsh and rdsw from the linear region. The
       two-core time of the fit is measured in the clean-clone CI run.
     - ``bsim4_jacobian_bench``; ``luprox-own:budget:fit``.
   * - E6
     - The pick and the stop rule use the data part only, while the refits
       minimise data, walls and ridge; the walls act only at training
       points, not at the corners of the box. The nfet's eta0(length) fell
       below zero at L = 0.15 um, and the card writer refused the kit_point
       card.
     - serious
     - The walls also stand at the four corners of the process space, and
       equation 6 stops each parameter with a term at its physical bounds,
       so the fit, the solver and the card see the same value. The pick and
       the stop rule still use the data part only.
     - ``Bsim4Process.PolynomialStopsAtTheBounds``; the corner cards of
       ``luprox playback --all-corners``.
   * - E7
     - One bias that does not solve threw away the whole fit after the
       search.
     - minor
     - The model file is written before the checks, the checks count biases
       that do not solve, and a last refit that cannot start leaves the
       search's model with the reason in the report.
     - The fit report of ``luprox fit --model bsim4``.
   * - E8
     - The report lacks the parameters that joined or left the free list
       with their residual and the state of each refit.
     - minor
     - The objective after the last refit, the convergence of each step's
       refit, each stage's parameters with the residual the stage removed,
       those left at a bound and those without effect are reported. The
       residual of each parameter alone is not: it takes a refit without
       each of the 57 parameters, and the fit's budget holds no such run
       (``luprox-todo:bsim4_fit_report``).
     - The stage table of ``reports/fit.md``.
   * - E9
     - The tests cannot catch a regression of the fit: the recovery test
       asserts only a finite error, the worker-count test covers five stages
       without the search, and no test holds the Jacobians to differences.
     - minor
     - Not built. No test holds a fit to a reference model or the Jacobians
       to finite differences; the work of this issue went to the pfet and
       the switch-over (``luprox-todo:bsim4_fit_report``).
     - None.
   * - E10
     - The vth0 threshold term is chosen before the search and never scored,
       and the stage windows take one threshold at zero body bias.
     - minor
     - The windows follow the threshold of each body bias (X6). The vth0
       term is still not scored; the report states its start.
     - ``Bsim4Stages.ThresholdBetweenBodyBiases``.

Review of the switch-over to BSIM4
----------------------------------

One fresh reviewer read the issue, the plan and the change that moves the
flow, the solver and the characterisation to the BSIM4 model, and ran
nothing. Its findings are S1 to S10, with what was done about each. S11 came
from the first run that left every cell out, and S12 from reading the change
again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - A first version let the corner playback pass a cell and corner that
       ``signoff/pending`` listed, whatever its measured error, and kept such
       a cell in the library. An entry past the whole 5% or 2 ps bound at a
       playback entry that signoff does not sample would ship.
     - serious
     - Dropped before it was merged. A cell whose model or solver misses its
       share in the playback is left out of that corner's library like a
       cell that misses signoff; ``scripts/exclusions_from_report.py
       --playback`` writes both into ``config/exclusions.toml``.
     - ``tests/scripts/exclusions_from_report_test.py`` (a share of 1.00
       and of 1.01, two arcs in both orders, a garbled row, no table).
   * - S2
     - A row for a model-share miss would also have hidden the solver's
       misses of the same cell and corner.
     - serious
     - As S1: no miss is listed in place of leaving the cell out.
     - As S1.
   * - S3
     - ``length_cubic.patch`` still patched the deleted ``mos.cpp`` and
       pinned a term that the BSIM4 fit does not choose.
     - serious
     - The patch drops the cubic coefficient in
       ``src/model/bsim4_process.cpp`` of the length term whose removal
       moves the tables most in ``reports/length_cubic.md``.
     - ``length_cubic_term_in_committed_models``; ``fault_patches_apply``;
       signoff's ``faults`` check.
   * - S4
     - The exclusions and the ``luprox:`` rows still held the first model's
       misses, and signoff would end on rows under which nothing fails.
     - serious
     - Both rewritten from a signoff run on libraries that held every cell
       and from the corner playback, on the models of ``reports/fit.md``.
     - ``make check``.
   * - S5
     - With no exclusion, ``liberty_point_without_cells`` would characterise
       the dense grid inside the unit tests and then fail.
     - serious
     - Every cell is left out at some corner today, so the point never
       validated keeps none. The test still depends on the committed
       exclusions.
     - ``liberty_point_without_cells``.
   * - S6
     - ``threshold_sign.patch`` applied only with fuzz after the bound
       clamp joined ``parameters_at``.
     - minor
     - Rewritten from the file as it stands; a test applies every fault
       patch with no fuzz.
     - ``fault_patches_apply``.
   * - S7
     - The fitted models that the unit tests read were not committed, and
       came from a trial run.
     - minor
     - ``tests/cases/fitted/`` holds the models of the run of
       ``reports/fit.md``, with that run's command in each file.
     - ``SwitchingLevel.*``, ``Reference.InverterDelayMatchesNgspice``,
       ``FitFigure.*``.
   * - S8
     - The pending list was read only after the playback had run.
     - minor
     - Gone with S1.
     - None.
   * - S9
     - The inverter's input pin books 5.62% more energy for a falling input
       than the supply gives with the output held, on the hand BSIM4
       models, against a 5% bound. It appeared with the switch-over and may
       be a booking fault rather than a model effect.
     - minor
     - None yet. It stands in ``luprox-own:energy:pin_fall`` with its
       measured figure.
     - ``Energy.InverterEdgeAgainstItsCurrents``.
   * - S10
     - The playback's two inner entries (0.15 ns with 8 fF, 0.05 ns with
       30 fF) are fixed values, not entries of the chosen index.
     - minor
     - Not changed. Reading the inner entries from ``build/lib/index.json``
       is not built (``luprox-todo:playback_entries``).
     - ``CornerPlayback.EntriesAreTheDenseCornersAndTwoInner`` holds the
       fixed entries.
   * - S11
     - With every cell left out no library is written, so OpenSTA and Yosys
       read none and signoff's ``arcs`` and ``faults`` checks have no table
       to judge.
     - serious
     - ``sta/read_libraries.sh`` fails on a folder without a library unless
       ``signoff/pending`` holds ``luprox-own:libraries:none``; the fault
       builds fail with the reason, and both faults stand on the list with
       their shifts measured on libraries that hold every cell.
     - ``read_libraries_without_library``; signoff's ``faults`` check.
   * - S12
     - Found on reading the change again. The fit evaluates equation 6
       without the stop at the bounds (its unknowns and walls), while the
       screen, the reported objective, the solver and the card stop each
       parameter at its bounds. Where a term crosses a bound at a training
       point the refit and the screen see different values, and the
       reported wall penalty reads zero there.
     - minor
     - None yet. Giving the fit the same stop changes the fitted models,
       which then need a new fit, playback and signoff run. The bound walls
       push the fit's own values back inside at the training points and the
       box corners meanwhile.
     - None.

The transmission-gate mux
-------------------------

The mux brought the first non-unate arc, the first inner node that only
channels drive, and the first input edges that switch inner nodes without
moving the output. M1 to M4 came from building and measuring it. One fresh
reviewer then read the issue, the plan and the change, and ran short
programs on the committed models and cards. Its findings are M5 to M9, with
what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - M1
     - The select arc's delay depends on the data inputs. On the hand card
       at 0.1 ns and 10 fF, Y rises 258.8 ps after a rising S with A1 high
       and 328.3 ps after a falling S with A0 high, so a table of one state
       alone can be 21% fast.
     - serious
     - Every side state in which S moves Y is simulated with both S edges,
       and each table keeps the slowest state at each entry. The group is
       ``non_unate`` with ``when : "!A0&A1 | A0&!A1"``.
     - ``Mux.SelectArcAgainstNgspice`` on the hand card and on the fitted
       models at fast_cold, where the slower state of the falling output is
       the other one. signoff's ``liberty`` and ``arcs`` checks read the
       condition and judge the table against the slowest state.
   * - M2
     - An input edge that moves no output still switches inner nodes. With
       S high, a rise and a fall of A0 switch the A0 inverter, which takes
       8.94 fJ from the supply in ngspice at nominal, while the pin's only
       ``internal_power`` group booked -0.049 fJ, its coupling share.
       signoff's ``arcs`` check failed the energy of A0, A1 and S at every
       corner.
     - serious
     - A pin with such side states gets a second ``internal_power`` group
       whose ``when`` names them, with the whole supply energy of those
       edges less leakage. The first group takes the ``when`` of the states
       in which the pin moves the output.
     - ``Mux.QuietEdgeEnergyAgainstTheChargeOfItsNode`` (18.03 fJ against
       18.37 fJ from the DC charge of the inverter's output node on the hand
       card). signoff's ``arcs`` check passes the energy of every mux pin
       at every corner on libraries that hold every cell.
   * - M3
     - A run of such an edge that stops on node voltages never ends when a
       stack node is held by no device. The NOR2's node between its pfets,
       with B high and A rising, drifts on leakage faster than 0.1% of the
       supply a nanosecond at 125 °C, and a first version failed the whole
       skew_np library after 50 ns.
     - serious
     - The run stops once the output is back at its level and the supply
       current has stayed at its leakage, within a thousandth of its peak or
       1 nA, for two maximum steps.
     - ``QuietEdge.StackNodeOnLeakageStillEnds`` and
       ``Mux.QuietEdgeLimitsJustInsideAndJustPast``.
   * - M4
     - The node between the transmission gates and the output inverter is
       driven only through a channel, and a transmission gate's source and
       drain exchange during an edge, so the solver's start, step control
       and limits could fail there.
     - serious
     - None needed. The model exchanges source and drain by the sign of
       Vds as ``bsim4v5`` does, and the operating point converges from zero.
     - ``Mux.SolverWithinItsLimitsAtTheSlowestEntry``: at skew_pn, 1.5 ns
       and 85 fF, every mux edge takes at most 684 of the 200,000 steps
       allowed and 3 of 50 Newton iterations, with 37 unknowns. The corner
       playback keeps the solver within 0.82 of its share on the mux.
   * - M5
     - The mux misses its model share in the corner playback at every
       corner (worst 6.02 of 3% or 1.2 ps at skew_np), so a library that
       kept it would hold an unvalidated cell.
     - serious
     - The mux was measured at every corner with signoff and the corner
       playback, and is left out of every corner, with its largest misses
       in ``config/exclusions.toml`` and the ``luprox-own:left_out`` rows.
     - The corner playback in ``make check``, which fails on a miss of a
       cell that the exclusions keep.
   * - M6
     - Found by the reviewer, and the same case as M3: the NOR2 edge above
       failed at skew_np and at an unseen point at 125 °C.
     - serious
     - As M3.
     - As M3.
   * - M7
     - The pin's own share of the energy of an edge that moves the output
       jumps between input transitions. At fast_cold the A1 fall books
       0.57 fJ at 5 ps where A0 books 2.80 fJ, because the supply net is
       chosen by voltage within 1% at the run's last point, and the
       switching pfet's inner source ends at 1.7801 V at 5 ps and 1.7825 V
       at 100 ps, either side of the 1.782 V cut-off. The edge's whole
       energy is unchanged, and only its split between the pin and the arc
       moves. This was there before the mux.
     - minor
     - Not changed. Taking the supply net from the connections (``VPWR``,
       ``VPB`` and the inner diffusion nodes that a resistor joins to them)
       changes every pin's booking and needs its own measurement.
     - None.
   * - M8
     - The slowest side state was picked in one order only on the mux: on
       the hand card both output edges pick A0 high.
     - minor
     - The test also runs the fitted models at fast_cold at 5 ps and
       0.5 fF, where the falling output's slower state is A1 high (69.70 ps
       against 64.50 ps).
     - ``Mux.SelectArcAgainstNgspice``.
   * - M9
     - The solver's limits were shown on the hand card at 25 °C only, and
       the limit of a quiet edge's output move was not tested just past.
     - minor
     - The limits test runs the fitted models at skew_pn, which holds the
       slowest table entry of the six corners (S falling with A0 high,
       1711 ps). The output and supply-current limits are functions with
       cases just inside and just past each. A run whose supply current has
       not settled 50 ns after the ramp fails, and that path has no test,
       because no cell of the project gives such a run.
     - ``Mux.SolverWithinItsLimitsAtTheSlowestEntry``,
       ``Mux.QuietEdgeLimitsJustInsideAndJustPast``.
   * - M10
     - Found after the change, on whole paths: each select table keeps the
       slower side state and overstates a rising S, so hold checks are
       optimistic and whole paths fail 10%.
     - serious
     - None yet; documented.
     - None; timed paths unbuilt.

Validation at the unseen points
-------------------------------

``luprox step-study`` and ``luprox validate`` are new stages. One fresh
reviewer read the issue, the plan and the first version of the change, and ran
short programs against its functions. Its findings are V3 to V9, with what was
done about each. V1 and V2 came from the first runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - V1
     - signoff samples one grid entry and one entry between index values
       of each table, so a table can miss elsewhere and pass. At kit_point,
       with every cell kept, signoff passed every table of the NAND2, while
       ``luprox validate --every-cell --corner kit_point`` (one entry in two
       of the whole grid) finds its A->Y ``cell_rise`` 10.8% fast at 1.5 ns
       into 0.5 fF.
     - serious
     - ``luprox validate`` judges every written table at the 34 unseen
       points, on the whole grid at the six corners, and fails on any entry
       past 5% or 2 ps.
     - ``make check`` runs it, and ``reports/validation.md`` gives the
       measuring run.
   * - V2
     - The first plan's 2 ps step misses the reference share of 0.5% or
       0.1 ps: the inverter's slew at 5 ps into 0.5 fF moves 1.70 of it at
       fast_cold.
     - serious
     - The step study chooses 1 ps (worst share 0.43 against 0.125 ps), and
       the decks read it from ``reports/step_study.md``.
     - ``StepStudy.*`` and ``reports/step_study.md``.
   * - V3
     - The first version did not commit ``reports/step_study.md``, which the
       gate reads, so a fresh clone failed at the validation.
     - serious
     - Committed, from its named run.
     - The clean-clone ``.ci/run``.
   * - V4
     - Thinning every n-th entry of a list ordered by slew, then load, drops
       whole load columns when n divides the load count: one in two never
       judged 85 fF, and the index corners at 85 fF went unjudged.
     - serious
     - The whole-grid entries are thinned on a lattice of one in n along each
       diagonal, with the four index corners always kept, so every slew row
       and load column keeps entries.
     - ``Validate.ThinningKeepsEveryRowColumnAndCorner`` (one in 2, 10 and
       17 on an 18 x 20 index).
   * - V5
     - The thinning loop had no end when the fixed entries of the 28 other
       points alone exceed the budget, and could thin a whole-grid table to
       one entry.
     - serious
     - The stride stops at the largest that keeps every row and column, and
       the run fails with the estimate when that does not fit.
     - ``Validate.BudgetStrideJustInsideAndJustPast``.
   * - V6
     - The budget covers ngspice only. Writing the kit_point library with
       every cell took 185 s of a 571 s run on two workers, so 34 libraries
       that keep every cell would take about 105 minutes on two cores. The
       six corner libraries are also written a second time. The start-up was
       counted once a table instead of once a deck.
     - serious
     - The start-up counts once a deck, and the report gives the library
       time and the ngspice time beside the estimate. The library time is
       not limited and the corner libraries are not reused: no library is
       written today, so the cost does not arise, and limits by seconds are
       not used.
     - The printed times of ``make check``.
   * - V7
     - ``config/exclusions.toml`` names signoff corners or ``*``, so a cell
       that misses at one of the 28 other points can be left out only
       everywhere, and no row ties that miss to its measured error.
     - serious
     - Not built in this change, which reached the gate and its report
       first; ``luprox-todo:point_exclusions`` holds it. Today those points
       leave out every cell that misses at any corner, which is every cell,
       so no miss at them can arise yet.
     - No test, since nothing is built.
   * - V8
     - The ``length_cubic`` fault build does not run the validation, so the
       fault's shift is not judged on every entry.
     - serious
     - Not built in this change; ``luprox-todo:validate_fault`` holds it.
       Building it now would judge nothing, because the fault builds stop
       before any validation while no clean library is written.
     - No test, since nothing is built.
   * - V9
     - The planning and judging were in the command, so a swap of a rise
       and a fall table there passed every test.
     - minor
     - Table pairs and judging moved into the characterisation.
     - ``Validate.TablesOfEachOutputEdgeAreJudgedAgainstTheirRuns``.


The kit's structure, the oxide stage and the CI refit
------------------------------------------------------

The fit frees what the kit's cards use, sets the oxide thickness from the
slope of Cg, runs every fit to convergence, and CI refits from the committed
models. R21 to R27 come from the third review of the plan. K1 to K12 are faults
that the first runs of this change showed on the training sweeps and the hand
card. One fresh reviewer then read the issue, the plan and a description of
the design as built, and ran short probes on hand cards and the built binary.
Its findings are P1 to P9, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R21
     - Read with binning terms counted, the kit's cards use many parameters
       that the first fit held at their defaults, among them the oxide
       thickness, ``lint``, ``wint``, the pfet's GIDL and the junction
       temperature terms, while ``minv`` and ``a1`` are at their defaults.
     - serious
     - ``scripts/kit_structure.py`` asks ngspice for the bins of the luprox
       geometry, reads each bin's names (an expression through ngspice's
       ``showmod``), measures each name with ``luprox effect``, and writes
       ``config/free_parameters.toml`` (75 nfet, 89 pfet names).
     - ``FreeList.EqualsTheKitStructure``, ``kit_structure_test.py`` and
       ``Effect.*``.
   * - R22
     - Cg at 1.8 V is a straight line in L, so a stage on it alone cannot part
       ``dlc`` from the overlaps, and with default overlaps it gives a
       negative C-V length at 0.15 µm.
     - serious
     - ``toxe`` comes from the slope alone, by bisection until the model's
       slope over the training points equals the data's. ``dlc`` is fitted
       with the overlaps over the whole Cg sweep, and bounded to −50 to
       70 nm, which keeps the C-V length above zero at 0.15 µm.
     - ``Bsim4Stages.RecoverTheHandCardsDrainCurrent`` (toxe within 1%, the
       overlap of each side within 5%). The corner playback writes and runs
       a card at 0.15 µm (kit_point, fast_cold, skew_np).
   * - R23
     - At one width ``k3``, ``w0`` and ``k3b`` move the data as ``vth0`` and
       ``k2`` do, so a candidate on them ties with one on ``vth0``.
     - serious
     - Before the first stage the fit drops every free parameter whose
       sensitivity column lies within 1e-6 of the span of the earlier kept
       ones, and names its partners. The same check leaves candidates out of
       each greedy step.
     - ``Bsim4Dependence.*``; the fit report's table of dropped parameters;
       ``FitFigure.CommittedThresholdTermIsNotZero``.
   * - R24
     - A solver ten times faster than ngspice at equal steps is out of reach.
     - serious
     - Speed is judged at equal accuracy. Not built in this change;
       ``luprox-todo:solver_speed`` holds it.
     - No test, since nothing is built.
   * - R25
     - The index entries of the six corners alone need about 18 minutes of
       ngspice on two cores.
     - serious
     - CI judges a thinning fixed by count and names the entries it judged
       (built with the validation). ``make validate-all`` (``luprox validate
       --every-entry``) judges every entry; CI does not run it.
     - ``reports/validation.md`` lists the judged entries. No run of ``make
       validate-all`` is on record.
   * - R26
     - A fit that stops at its iteration count cannot be refitted to the
       same figures, so a pending route for it can never pass.
     - minor
     - Every stage, every step's refit and the last refit must end with
       Ceres reporting convergence within a limit of 2,000 iterations, and a
       fit that reaches a limit fails.
     - ``Bsim4Refit.LimitReachedFails``; the fit report gives each stage's
       iterations.
   * - R27
     - The budget's Liberty row gave no measured figure.
     - minor
     - The README's budget gives the clean-clone run's stage times.
     - The README.
   * - K1
     - Ceres' cost-only evaluations built the parameter vector without the
       ties and the bounds' clamp that its Jacobian evaluations applied, so
       it rejected step after step until its trust region collapsed, and
       each refit of the greedy search ended where it started.
     - serious
     - Both go through ``bsim4::finish_values``.
     - ``Bsim4Refit.TiedOverlapRecovered``.
   * - K2
     - A step that a bound cuts short is rejected until the trust region
       collapses, and Ceres then reports convergence.
     - serious
     - A solve after which a parameter sits at a bound is repeated with that
       parameter held there. Each refit of the greedy search also starts by
       holding every parameter at a bound whose gradient points out of its
       range.
     - The fit log names the parameters held at a bound in each stage.
   * - K3
     - The hand card has ``lint`` = 0 and ``dlc`` = 12 nm, a structure the fit
       cannot follow with ``lint`` set to ``dlc``; the resistance start then
       missed by a factor of three and the staged fit ended at 64% worst Id.
     - serious
     - The extraction tests fit ``good_structure_hand.spice``, the same hand
       values with ``lint`` equal to ``dlc``.
     - ``Bsim4Stages.*``.
   * - K4
     - The first overlap stage, fitted at the default threshold, put ``dlc``
       at 35.6 nm (nfet), while the last stage moved it to 7.6 nm; ``lint``
       held the first value.
     - serious
     - The overlap stage runs once the threshold and body effect are fitted,
       and the three threshold stages run again with ``lint``.
     - The fit report's stage table.
   * - K5
     - ``cgbo`` reached 5.2e-9 F/m, about the channel's own Cox W per length,
       and stood in for the channel capacitance.
     - minor
     - Its bound is 2e-10 F/m, the gate-bulk overlap of a 12 nm C-V width
       offset at each edge.
     - The fit report's nominal values.
   * - K6
     - In the linear-region stage ``u0`` rose to 0.127 m²/Vs with ``ud`` at
       1.2e19 and ``ub`` and ``dwg`` at their bounds, and with ``ua`` free to
       go negative ``u0`` fell to 0.0019 m²/Vs.
     - serious
     - ``u0`` stays below the bulk mobility, ``ub`` at or above zero and
       ``ua`` at or above −2e-9 m/V (with ``ua`` at or above zero, the run
       of commit eb244b7 ended the nfet's stages with ``ua`` and ``ub`` both
       at zero and a nominal objective of 0.022, against 0.0039 for the
       whole fit of commit 3e7516b, whose ``ua`` was −1.4e-9), and ``wint``, ``dwc``, ``dwg``, ``dwb``, ``ud`` and ``ngate``
       join in the last stage only.
     - The fit report's stage table.
   * - K7
     - A name the kit gives as an expression that evaluates to the default
       (the nfet's ``cgsl`` and ``cgdl``, the pfet's ``cgbo``) counted as set.
     - minor
     - The script takes the value of every expression from ngspice's
       ``showmod`` of the bin.
     - ``kit_structure_test.py``.
   * - K8
     - With a function tolerance of 1e-8 the nfet's short-channel stage crept
       along a narrow valley past 2,000 iterations.
     - minor
     - Ceres' own tolerances (1e-6 on the function, 1e-8 on the parameters,
       1e-10 on the gradient).
     - The fit report's iteration counts.
   * - K9
     - A stage that later stages do not keep also took the earlier stages'
       Id and gm rows, which do not depend on its parameters.
     - minor
     - Such a stage stands alone on its own biases.
     - ``Bsim4Stages.RecoverTheHandCardsDrainCurrent``.
   * - K10
     - With ``ua`` free down to −2e-9 m/V, the nfet's refit of the first
       greedy step crept from an objective of 0.004932 at iteration 50 to
       0.004856 at iteration 400 (run of commit 65416ae), on course for the
       limit of 2,000, which fails the fit.
     - serious
     - Each solve stops after 100 iterations, holds what stands at a bound
       and goes on from its trust region. In the run of commit 42fd77e the
       same refit reached 0.004759 at iteration 150 and 0.004576 at 250.
     - ``Bsim4Refit.ParameterThatReachesABoundIsHeld`` holds a parameter
       after a solve. No test stops a solve at 100 iterations; only the fit
       log shows it.
   * - K11
     - With the models of commit 42fd77e the luprox solver found no DC
       operating point of the inverter and of the mux: gmin stepping by
       decades stopped at 1e-6 S. ngspice solves the same inverter on the
       nominal corner's card.
     - serious
     - Gmin stepping retries a step that Newton cannot follow from the last
       solution with a smaller ratio, down to 1.01, as ngspice's dynamic
       gmin does. The transients of some 5 ps edges then stop with a time
       step below 1e-16 s. The pfet's ``etab`` at its bound of 5, with
       ``eta0`` at 0, causes it: with ``etab`` at 0 the corner playback runs
       through. ``etab`` is now bounded to [-1, 0] and the fit was run again
       (commit 4ba8103). The solver itself is unchanged, so a card with
       ``etab`` near 5 and ``eta0`` at 0 still stops it; ngspice's
       transient on that card was not run.
     - ``SwitchingLevel.InverterAgainstNgspiceAtEachCorner`` solves every
       corner. No solver unit test plants a circuit that needs the smaller
       ratio. ``Mux.SelectArcAgainstNgspice`` and the corner playback of the
       fit of commit 4ba8103 run their transients.
   * - K12
     - The CI refit from the models of the fit of commit 4ba8103 started
       at the first trust-region radius and crept: the pfet's objective
       fell from 0.111994 to 0.111946 in 50 iterations of about 13 s on
       eight workers, each step near the function tolerance. On two cores
       that does not fit CI's hour.
     - serious
     - The fit writes the radius at which its last refit converged into
       the model file (``trust_region``), and the refit from a committed
       model goes on from it. The fit of commit 4ba8103 wrote none, so its
       models were refitted once from the first radius, and those are the
       committed ones.
     - ``Bsim4Process.TrustRegionIsKeptAndAGarbledOneFails`` and
       ``Bsim4Process.CommittedModelsRecordTheirTrustRegion``; the CI
       refit's iterations in the clean-clone run.
   * - P1
     - ``agidl``, ``alpha0``, ``alpha1``, ``beta0`` and ``ngate`` start at
       zero, where bsim4v5 switches their terms off with no slope, so they
       never move; so does anything a stage drives onto a zero bound
       (``rdsw``, ``cjs``, ``jss``).
     - serious
     - ``agidl`` starts from the off-state current before the junction
       stage, and ``rdsw``, ``cjs`` and ``jss`` keep lower bounds above
       zero. Impact ionisation and poly depletion keep their zero starts;
       the fit report names them as without effect.
     - The fit report's GIDL start and its lists of parameters without
       effect.
   * - P2
     - From the temperature stage on, every stage fitted every bias, the
       off-state band included: the temperature stage left off-state gm at
       1243% RMS and ``ute`` at its bound.
     - serious
     - The temperature stage takes the channel's windows at every
       temperature; the off-state band belongs to the junction stage.
     - The fit report's stage table.
   * - P3
     - The charge stage fitted Cd while the junctions were still at their
       defaults (1.94 fF against a measured 0.71 fF), and drove the overlaps
       to zero.
     - serious
     - The charge stage fits Cg alone; the junction stage follows it on Cd
       and the off-state current.
     - The fit report's stage table.
   * - P4
     - A dropped parameter stayed at its start: the gate-edge junction
       values kept 0.50 fF of fixed capacitance, 70% of the pfet's Cd.
     - serious
     - The gate-edge junction values follow the sidewall's at every point, as
       bsim4v5 takes them when a card leaves them out.
     - The fit report's list of ties.
   * - P5
     - Bounds wide enough for the fit to run out to them (``eta0`` 5, ``a0``
       20, ``ute`` −5, ``njs`` 0.1, ``pbs`` 0.1), and a ``cit`` bound that
       allowed a subthreshold slope below the ideal one (39.6 mV/dec at
       −0.004 F/m²).
     - serious
     - Physical bounds for the threshold, subthreshold, saturation,
       temperature, charge and junction terms, and ``cit`` at or above zero.
       The dependence check on each stage's own data is left to the issue on
       local fits.
     - The fit report's lists of parameters at a bound.
   * - P6
     - ``at`` was dropped where ``wint`` should have been: at one width a
       scale of Weff is undone by ``u0``, ``vsat`` and ``at``.
     - minor
     - The check takes the width, Coulomb and poly-depletion terms last, so
       it drops the width term.
     - The fit report's table of dropped parameters.
   * - P7
     - The series-resistance stage drove ``rdsw`` to zero and ``rsh`` to
       676 ohm a square, though the outside resistance falls from 2405 ohm at
       1.2 V to 1845 ohm at 1.8 V, which only ``rdsw`` with ``prwg`` follows.
     - minor
     - ``rsh`` stays at its start in that stage.
     - The fit report's stage table.
   * - P8
     - A card the model refuses is a failed evaluation, which Ceres counts as
       an unsuccessful step; repeated refusals end a solve by the parameter
       tolerance or the smallest trust region, which Ceres reports as
       convergence.
     - minor
     - The fit log gives each solve's rejected and invalid steps, its last
       trust-region radius and Ceres' reason for stopping. Convergence is
       still taken as Ceres reports it.
     - The fit log.
   * - P9
     - The stated reason for tying ``cgdo`` to ``cgso`` was wrong: the split
       moves Cdd (0.619 against 0.519 fF on a hand card).
     - minor
     - The tie stands on the device's symmetry, and is written down as a
       departure from the issue's ``cgdo`` in the overlap stage.
     - The fit report's list of ties.
