luprox user guide
=================

luprox turns ngspice runs of the sky130 devices ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8`` into a compact model whose parameters are
polynomials of the process deviations, and then times the luprox cells with
that model in its own transient solver. The result is one Liberty file for each
process point you ask for. The method is the global extraction of the paper
"TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2,
equations 6 to 15), with the kit's BSIM4 models in ngspice in place of TCAD.

Process points
--------------

A process point has four coordinates. Length and the two threshold shifts are
the process deviations of equation 6, each normalised to the half width of its
range. Temperature enters through the model's own temperature equations.

========================  ========  ================  =======
coordinate                key       range             nominal
========================  ========  ================  =======
channel length            ``l``     0.15 to 0.21 µm   0.18 µm
nfet threshold shift      ``dvtn``  −0.05 to +0.10 V  0
pfet threshold shift      ``dvtp``  −0.05 to +0.10 V  0
temperature               ``temp``  −40 to 125 °C     25 °C
========================  ========  ================  =======

A positive shift raises the magnitude of the threshold of its device type and
so always slows it. luprox refuses a point outside a range with an error that
names the coordinate. The ranges, seeds, floors and dense grids are set in
``config/process.toml``.

Running the flow
----------------

``make`` runs every stage for the six signoff corners. Each stage reads the
files of the stage before it under ``build/``, so you can run one alone. The
binary is ``build/cmake/luprox``, and you run it from the repository root.
Everything that ``make`` writes lies below ``build/``. The committed fit
reports ``reports/fit.md`` and ``reports/refit.md`` and the corner playback
``reports/playback.md`` are rewritten only by ``make reports``.

==========  ============================================  ===========================================
stage       command                                       output
==========  ============================================  ===========================================
sample      ``luprox sample``                             ``build/points/training.csv``, ``unseen.csv``
sweep       ``luprox sweep``                              ``build/data/DEVICE/POINT.csv``
fit         ``luprox fit``                                ``build/model/DEVICE.json``, ``build/reports/fit.md``
netlist     ``luprox netlist --all``                      ``build/netlists/CORNER/CELL.sp``
index       first step of ``luprox liberty``              ``build/lib/index.json``, when it is missing
liberty     ``luprox liberty --all-corners``              ``build/lib/CORNER/luprox_CORNER.lib``
==========  ============================================  ===========================================

For any other point, give its coordinates:

.. code-block:: sh

   build/cmake/luprox liberty --point l=0.165,dvtn=0.04,dvtp=0.02,temp=85

This writes ``build/lib/l165_n040_p020_t085/luprox_l165_n040_p020_t085.lib``
with every cell that the exclusions keep at the point (see below). With the
exclusions of today every cell misses at some corner, so this point keeps none,
and the command fails with the reason for each cell instead of writing an
empty library. A point must lie on the label's grid of 1 nm, 1 mV and 1 °C,
because two points that round to the same label would overwrite each other's
files. The library of a signoff corner is named after the corner
(``luprox_nominal``). To run such a library's cells in ngspice yourself, write
the cell netlists of the same point:

.. code-block:: sh

   build/cmake/luprox netlist --point l=0.165,dvtn=0.04,dvtp=0.02,temp=85

They go to ``build/netlists/l165_n040_p020_t085/``, under the same label as the
library, and carry the threshold lines that must follow the model includes.

ngspice runs in a pool of workers, one per core unless you give
``--workers`` (``make WORKERS=N`` passes it to every stage). Each run is one ``ngspice -b`` process in the worker's own
folder under ``build/runs/``, and its result is cached under ``build/cache/``
by a SHA-256 key over the deck, ``.spiceinit``, the ngspice version and every
file the deck reads. A run that fails or warns of a failed operating point
stops the stage.

Threshold shifts in decks and netlists
--------------------------------------

The kit's device subcircuits compute ``delvto`` from the global parameters
``sw_vth0_sky130_fd_pr__nfet_01v8`` and ``sw_vth0_sky130_fd_pr__pfet_01v8``.
luprox redefines them for the shift of the point, scaled by the factor that
ngspice reports for the fixed geometry at the point's length. The lines must
follow the model includes, because a ``.param`` placed before them is replaced
by the kit's own value and the shift silently becomes zero. The netlists that
``luprox netlist`` writes carry these lines after the subcircuit, so that
signoff, which reads its models first, applies them.

Cells
-----

================== ======================= ========================================
cell               function                arcs
================== ======================= ========================================
``luprox_inv_1``   Y = !A                  A→Y negative unate
``luprox_nand2_1`` Y = !(A & B)            A→Y, B→Y negative unate
``luprox_nor2_1``  Y = !(A | B)            A→Y, B→Y negative unate
``luprox_mux2_1``  Y = (A0&!S) | (A1&S)    A0→Y, A1→Y positive unate, S→Y non-unate
================== ======================= ========================================

Every nfet is 0.65 µm wide and every pfet 1.00 µm, at the point's length.
The area in the library is 0.5 µm² per transistor, an estimate, because the
cells have no layout.

The mux has 12 transistors: an inverter on each of A0, A1 and S, two
transmission gates that pass the inverted A0 while S is low and the inverted
A1 while S is high, and an output inverter. Its inner node between the
transmission gates and the output inverter is driven only through a channel.
With the inner diffusion nodes, its bench has 37 unknowns in the solver.

Every arc is simulated in each side state that lets its input move the
output, with both input edges, and each table keeps the slowest state at each
entry. The select arc moves Y only while A0 and A1 differ. It rises with S
when A0 is low and A1 high, and falls with S in the opposite state, so its
``timing`` group is ``non_unate`` with ``when : "!A0&A1 | A0&!A1"``, and its
``cell_rise`` holds the slower of a rising S (A1 high) and a falling S (A0
high). A rising S is the faster, by far at slow input transitions, so the
select tables overstate it and serve maximum delays only. The select arc's
internal power comes from one state as well, and books a rising S with A1
high above the energy it draws. The data arcs take no ``when``, because their
condition would only restate that S selects them.

Power
-----

Each edge's energy is the supply energy less leakage, and less the load's CV²
where the supply charges the load. It is booked in two parts, which add up to
it exactly.

* The input pin's ``internal_power`` holds the pin's own share, against the
  input transition. That share is the supply voltage times the charge that the
  pin's own voltage change moves through the cell's capacitance into the supply
  net, summed along the transient with the capacitance matrix of each accepted
  point, and averaged over the loads and the side states in which the pin
  moves the output. The supply net is
  ``VPWR`` and every other node within 1% of the supply at the start and at the
  end of the edge, other than the inputs.
* Each arc's ``internal_power`` holds the rest of the edge's energy.

As the pin rises, the charge that its capacitance held against the supply
returns to it, so the pin's ``rise_power`` is negative and about as large as
its ``fall_power``.

An edge that moves no output still switches the cell's inner nodes, for
example A0 of the mux while S is high, which switches the A0 inverter, or A of
the NAND2 while B is low. An input pin that has such side states therefore has
a second ``internal_power`` group, whose ``when`` names them. It holds the
whole supply energy of the edge less leakage, against the input transition,
as the mean over those states at the smallest load of the index. The pin's
first group then takes the ``when`` of the states in which the pin moves the
output. Such a run stops once the output is back within 0.1% of the supply of
its level and the supply current has stayed at its leakage, within a
thousandth of its peak or 1 nA, for two maximum steps. Node voltages are no
measure of the end, because a stack node between two devices that are off
drifts on leakage for microseconds. A run whose output moves by half the
supply fails.

Leaving out what misses
-----------------------

A cell whose model misses its bound at a point is left out of that point's
library as a whole, so that no netlist can map to a cell whose missing arc
would hide a path. ``config/exclusions.toml`` lists each such cell with the
corner and the measured error, and ``luprox liberty`` reads it. An entry with
corner ``"*"`` applies at every point. Each exclusion also stands in
``signoff/pending``. Where every cell of a point is left out, ``luprox
liberty`` writes no library for it, and ``signoff/luprox.toml`` names a
``lib`` only for the corners that keep a cell (today ``nominal``).

A point that you give with ``--point`` keeps its label, and takes the entries
of the signoff corner that it equals. It equals a corner when each coordinate lies within 10⁻⁴ of
its range's half width of the corner's, which a value printed to six
significant digits meets. Any other point was never validated, so its library
leaves out every cell that misses at any corner. ``luprox liberty`` prints the
reason for each cell it leaves out, and the library's opening comments repeat
it.

``scripts/exclusions_from_report.py`` writes ``config/exclusions.toml`` and the
``luprox:`` rows of ``signoff/pending`` from the ``report.json`` of a signoff
run on libraries that hold every cell, and with ``--playback
build/reports/playback.md`` also from the corner playback. A cell is left out
where its delay or slew misses ngspice in signoff, or where its model or the
solver misses its share of the error budget in the playback (3% or 1.2 ps for
the model, 0.5% or 0.2 ps for the solver).

Validation at the unseen points
-------------------------------

``luprox validate`` judges every written table at the 34 unseen points of
``luprox sample`` (the nominal and kit points, the 16 corners of the process
box and 16 random points) against ngspice running the kit on the same cell
netlist. It writes each point's library with the exclusions in force, under
``build/validation/lib/``, reads each delay and slew table by bilinear lookup
as OpenSTA does, and takes from ngspice the slowest of the side states and
input edges that make the table's output edge. At the six points that equal
signoff corners it judges every index entry and the middle of each interval of
both axes. At the others it judges the four index corners, the entry nearest
the middle and two entries between index values, a third and two thirds
along. An entry past 5% or 2 ps, whichever is larger, fails the run.

The decks use ``reltol=1e-4`` and the maximum step that ``reports/step_study.md``
chose, and the sample is sized from that report's time per transient of each
cell. Where the estimate exceeds 10 minutes of ngspice on two cores, the
whole-grid entries are thinned evenly, to every second, third and so on, and
the report says so. With ``--every-cell`` the libraries keep every cell, which
measures the cells that the exclusions leave out, and a miss does not fail.

``luprox step-study`` chose that step. It runs every arc at the dense grid's
fastest and slowest entry on the kit at one corner, halving the maximum step
from 8 ps to 0.125 ps, and takes the widest step whose delay and slew, and
those of every finer step, lie within 0.5% or 0.1 ps of the finest. It runs at
fast_cold unless told otherwise, because that corner has the fastest edges,
where the 0.1 ps floor binds first. It also times a transient of each cell at
the chosen step in a deck of 40 or more, which is what ``luprox validate``
sizes its sample from.

The BSIM4 model
---------------

luprox evaluates BSIM4 version 4.5 in its own C++ (``src/model/bsim4.hpp``)
with the selectors of the kit's cards: ``mobmod`` 0, ``capmod`` 2, ``rdsmod`` 0,
``diomod`` 1, ``tempmod`` 0, no gate current and no body resistance network. It
follows ngspice's ``bsim4v5`` device, constants and clamps included, and its
tests hold every terminal current and charge to that device within 10⁻⁶
relative.

A model file carries ``"model": "bsim4"``, the nominal value of each parameter
it gives and the terms of equation 6. At a point, each parameter with a term
stops at its physical bounds, so the fit, the solver and the card see the same
value.
``luprox card`` writes the model at a point as an ngspice card:

.. code-block:: sh

   build/cmake/luprox card --corner slow_hot --models DIR

The card goes to ``build/cards/slow_hot/luprox_slow_hot.spice``. It holds a
subcircuit for each type with the kit's device name and pin order, so a cell
netlist runs on it when you include the card in place of the kit's models. It
sets ``.option scale=1.0u``, because the netlists give sizes in µm, and states
``tnom``, ``binunit``, the fixed selectors and every parameter that has a
value.

A card is valid for one geometry only: the length of its point, which enters
through equation 6, the width of the cells' transistors of each type and one
finger. Its header names the point and states the length (``* Point:`` and
``* Length: 0.21 um``), and ``luprox playback`` runs the cells at that length.

Each model is a bin (``luprox_nfet_01v8.1``) whose ``lmin``, ``lmax``,
``wmin`` and ``wmax`` lie 0.5 nm either side of the length and the width, in
metres, because ngspice compares them with L and W after the scale. ngspice
admits a device up to 1 nm outside a bin, so the device line in each
subcircuit also sets W to zero, which no bin admits, unless ``nf`` is 1 and L
and W lie within 0.5 nm of the card's. Any other geometry stops ngspice with
``could not find a valid modelname``. A length written to the nanometre of the
point label runs, and the next nanometre does not.

luprox reads a card back and refuses an unknown name, a value that is not a
plain number, a value outside its bounds, a missing line and bin limits that
differ from the stated length and width, with the card, the line and the
parameter in the message. The cards of the reader's tests in
``tests/cases/cards/`` are written by ``card_cases``
(``tests/model/card_cases.cpp``), which ``test_model`` runs to check them.

In the transient solver, the outer diffusion resistors (``rsh`` times ``nrd``
and ``nrs``, which the card's instance line sets to 1) sit between the outer
terminals and two inner nodes of each device, as in ngspice. A zero resistance
joins the inner and the outer node.

``luprox playback`` runs every arc of the cells on one card in the solver and,
through ``decks/cell_playback.sp``, in ngspice, with the same ramp and
thresholds, and prints each delay and slew with the solver's error in shares of
its part of the budget, 0.5% or 0.2 ps:

.. code-block:: sh

   build/cmake/luprox playback --card tests/cases/cards/good_hand.spice

The solver runs at its own maximum step of 10 ps. ngspice is the reference
only once its own step error is gone, so its maximum step is halved from 1 ps
(``--reference-step``) until a halving moves delay and slew by less than a
tenth of the solver's bound. The table also gives the share against ngspice at
the solver's 10 ps, because ngspice at that step errs by up to 1 ps on the
fastest edges and so is no reference there. The run also prints the median time
per transient of both simulators at equal steps, and ngspice's start-up.

Fitting the model
-----------------

``make`` fits each device from the BSIM4 defaults to the training sweeps, in
the stages of an ordinary extraction and then by the greedy search of the
paper. The fit of ``reports/fit.md`` took 5,928 s on eight workers, far
longer than CI can give it, so ``make check`` refits instead: it sweeps
afresh, starts from the models committed in ``tests/cases/fitted/``, frees
what they list as fitted together with their chosen terms, holds those that
the fit left at a bound, and runs until Ceres reports convergence. It starts
at the trust-region radius at which the fit's last refit converged, which the
model file keeps as ``trust_region``: from the first radius Ceres takes long
steps again and creeps down a flat valley for many iterations. It then
compares the accuracy figures of its report with ``reports/refit.md``, the
report of the committed models:

.. code-block:: sh

   build/cmake/luprox fit --refit-from tests/cases/fitted --report build/reports/fit.md
   python3 scripts/compare_fit.py build/reports/fit.md reports/refit.md

The comparison fails when a figure moves by more than 0.1 percentage point, a
count of used or left-out values differs, or either report cannot be read. A
fresh fit from the defaults goes through ``make reports``. It writes
``reports/fit.md``, refits once from the fit's models into
``reports/refit.md``, and copies the refitted models to
``tests/cases/fitted/``. The fit of commit 4ba8103 wrote no trust region, so
that refit started from the first radius and took 94 more iterations on the
pfet; the nfet's took none.

The free parameters of each device are those that the kit's cards set away
from their BSIM4 default and that move a training quantity.
``scripts/kit_structure.py`` reads the names, and only uses the values to
decide whether a name is set, and writes the lists with each name's measured
effect to ``config/free_parameters.toml``. No value of the kit enters the
model. Rerun it after the sweeps when the kit changes:

.. code-block:: sh

   python3 scripts/kit_structure.py --build build --workers 4 --write config/free_parameters.toml

The lists in ``src/model/bsim4_parameters.cpp`` must then be made equal to the
file, which a unit test checks.

A few parameters are set rather than fitted, or follow another:

==================================  ==========================================================
parameter                           how the fit sets it
==================================  ==========================================================
``toxe``                            where the model's slope of the strong-inversion Cg in L
                                    equals the data's, once at the start values and again
                                    after the threshold stages; then held
``lint``                            equal to ``dlc`` after the overlap stage; then held
``cgdo``, ``cgdl``                  equal to ``cgso`` and ``cgsl`` at every point
``cjswgs``, ``mjswgs``, ``pbswgs``  equal to the sidewall's values at every point
``tcjswg``, ``tpbswg``
``agidl``                           starts from the off-state current at −40 °C
a dropped parameter                 its start value (see below)
==================================  ==========================================================

Before the first stage, the fit drops each parameter whose sensitivity column
over the training biases lies within 10⁻⁶ of the span of the earlier columns,
and the report names the partners that carry it. At the one width of each type
``k3`` and ``w0`` move the data exactly as ``vth0`` does, for example. The same
check leaves candidates out of each step of the greedy search.

Every stage and refit runs until Ceres reports convergence. Iteration limits
are counts (2,000), and a fit that reaches one fails, because a model that is
not at its optimum could not be refitted to the same figures. A parameter that
a solve leaves at a bound is held there and the others are solved again, and
so is one that starts at a bound with the objective's gradient pointing out of
its range. Each solve stops after 100 iterations to look for such parameters,
and the next goes on from its trust region, because a bound that clips every
step otherwise slows the solve to a crawl. A
parameter that has no effect on a stage's data where it starts (impact
ionisation and poly depletion at zero) is held by that stage and named in the
report.

Sign-off
--------

``signoff run signoff/luprox.toml`` simulates every cell of every corner
library again in ngspice, with the kit's models and the netlists in
``build/netlists/``, and compares delays, slews, capacitance, leakage and
energy with the library. Only a last line of ``SIGNOFF PASS`` is a sign-off.
``SIGNOFF OPEN`` means that all that failed is listed in ``signoff/pending``.
