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

========================  =======  ===============  =======
coordinate                key      range            nominal
========================  =======  ===============  =======
channel length            ``l``    0.15 to 0.21 µm  0.18 µm
nfet threshold shift      ``dvtn`` −0.05 to +0.10 V 0
pfet threshold shift      ``dvtp`` −0.05 to +0.10 V 0
temperature               ``temp`` −40 to 125 °C    25 °C
========================  =======  ===============  =======

A positive shift raises the magnitude of the threshold of its device type and
so always slows it. luprox refuses a point outside a range with an error that
names the coordinate. The ranges, seeds, floors and dense grids are set in
``config/process.toml``.

Running the flow
----------------

``make`` runs every stage for the six signoff corners. Each stage reads the
files of the stage before it under ``build/``, so you can run one alone.

==========  ============================================  ===========================================
stage       command                                       output
==========  ============================================  ===========================================
sample      ``luprox sample``                             ``build/points/training.csv``, ``unseen.csv``
sweep       ``luprox sweep``                              ``build/data/DEVICE/POINT.csv``
fit         ``luprox fit``                                ``build/model/DEVICE.json``, ``reports/fit.md``
netlist     ``luprox netlist --all``                      ``build/netlists/CORNER/CELL.sp``
liberty     ``luprox liberty --all-corners``              ``build/lib/CORNER/luprox_CORNER.lib``
==========  ============================================  ===========================================

For any other point, give its coordinates:

.. code-block:: sh

   build/cmake/luprox liberty --point l=0.165,dvtn=0.04,dvtp=0.02,temp=85

This writes ``build/lib/l165_n040_p020_t085/luprox_l165_n040_p020_t085.lib``.
The library of a signoff corner is named after the corner
(``luprox_nominal``).

ngspice runs in a pool of workers, one per core unless you give
``--workers``. Each run is one ``ngspice -b`` process in the worker's own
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

================== ======================= ================================
cell               function                arcs
================== ======================= ================================
``luprox_inv_1``   Y = !A                  A→Y negative unate
``luprox_nand2_1`` Y = !(A & B)            A→Y, B→Y negative unate
``luprox_nor2_1``  Y = !(A | B)            A→Y, B→Y negative unate
================== ======================= ================================

Every nfet is 0.65 µm wide and every pfet 1.00 µm, at the point's length.
The area in the library is 0.5 µm² per transistor, an estimate, because the
cells have no layout.

Leaving out what misses
-----------------------

A cell whose model misses its bound at a point is left out of that point's
library as a whole, so that no netlist can map to a cell whose missing arc
would hide a path. ``config/exclusions.toml`` lists each such cell with the
corner and the measured error, and ``luprox liberty`` reads it. An entry with
corner ``"*"`` applies at every point, including points that were never
validated. Each exclusion also stands in ``signoff/pending``. Where every cell
of a point is left out, ``luprox liberty`` writes no library for it, and the
corner's ``lib`` is dropped from ``signoff/luprox.limits.toml``.

``scripts/exclusions_from_report.py`` writes ``config/exclusions.toml`` and the
``luprox:`` rows of ``signoff/pending`` from the ``report.json`` of a signoff
run on libraries that hold every cell.

Sign-off
--------

``signoff run signoff/luprox.toml`` simulates every cell of every corner
library again in ngspice, with the kit's models and the netlists in
``build/netlists/``, and compares delays, slews, capacitance, leakage and
energy with the library. Only a last line of ``SIGNOFF PASS`` is a sign-off.
``SIGNOFF OPEN`` means that all that failed is listed in ``signoff/pending``.
