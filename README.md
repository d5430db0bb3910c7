# luprox

luprox extracts a process-aware compact model of the sky130 devices `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` from its own ngspice runs, times the luprox cells with that model in its own transient solver, and writes a Liberty file for any process point. A process point is a channel length (0.15 to 0.21 µm), a threshold shift for each device type (−0.05 to +0.10 V) and a temperature (−40 to 125 °C), at a supply of 1.8 V. The extraction follows the paper "TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2), with ngspice runs of the kit's BSIM4 models in place of TCAD.

## Fresh machine

You need Debian 13 with the sky130A kit in `$PDK_ROOT`, ngspice, OpenSTA (`sta`), Yosys and `signoff` on the PATH. `make`, `make check` and `make reports` first install the Debian packages that the build uses (`scripts/install-deps.sh`, which calls `apt-get` and needs root or sudo). Run them, and every `luprox` command, from the repository root.

| command | what it does | time |
|---|---|---|
| `make` | the main job on the installed kit: samples the process space, sweeps both devices in ngspice, fits both models from the BSIM4 defaults, writes the cell netlists of the six signoff corners and the table index, and writes the Liberty file of each corner that keeps a cell (today only `nominal`, see below) | the fit alone took 5,928 s on eight workers; the rest was not timed for this commit |
| `make check` | the tests: builds, runs the unit tests and the model benchmarks, plays the cells back on a hand card in the solver and in ngspice, sweeps afresh and refits the committed models, runs the rest of the main job, plays every arc back at the six corners, judges every written table at the 34 unseen points against ngspice on the kit (`luprox validate`), reads every library with OpenSTA and Yosys, checks the pending list, and ends with `signoff run signoff/luprox.toml` | 1,475 s on two cores in a clean-clone `.ci/run` of commit 83c4e4a |
| `make reports` | fits both models from the BSIM4 defaults (`reports/fit.md`), refits once from the fit's models (`reports/refit.md`), copies the refitted models to `tests/cases/fitted/`, and rewrites the committed `reports/playback.md`, `reports/playback_hand_card.md`, `reports/step_study.md` and `reports/validation.md` | the fit's time and more; not timed for this commit |
| `make validate-all` | judges every table entry at every unseen point against ngspice, without CI's thinning | not run |
| `make help` | lists these targets | |

`.ci/run` runs `make check` on a fresh clone.

`make` writes only below `build/`, so `git status` stays clean after it. The committed reports in `reports/` change only through `make reports`, except `reports/length_cubic.md`, which `scripts/length_cubic_shift.py` wrote. `make` writes the following.

| path | contents |
|---|---|
| `build/cmake/luprox` | the luprox binary, with the unit tests beside it |
| `build/points/`, `build/data/` | the sampled process points and the ngspice sweeps of both devices |
| `build/model/` | the fitted models, `nfet_01v8.json` and `pfet_01v8.json` |
| `build/reports/fit.md` | the fit report of this run |
| `build/netlists/CORNER/` | the cell netlists of each signoff corner |
| `build/lib/index.json` | the table index, chosen from the dense grid at the nominal corner |
| `build/lib/CORNER/luprox_CORNER.lib` | a library for each corner that keeps at least one cell |
| `build/cache/`, `build/runs/` | cached ngspice results and the run folders of the workers |

`make check` writes these as well, with the models refitted from `tests/cases/fitted/` in place of a fit from the defaults.

| path | contents |
|---|---|
| `build/reports/playback_hand_card.md` | the playback on the hand card |
| `build/cards/CORNER/` | the ngspice card of each corner, written from the fitted models by the corner playback |
| `build/reports/playback.md` | the corner playback |
| `build/validation/lib/NAME/`, `build/reports/validation.md` | the library of each of the 34 unseen points that keeps a cell, and the validation of its tables against ngspice on the kit |
| `build/signoff/luprox/` | signoff's report and the logs of its tools |

Today `luprox liberty` writes one library, at `nominal`, with `luprox_inv_1` and `luprox_mux2_1`. It leaves out every other cell at every corner, because each misses ngspice on the kit somewhere: by more than 5% or 2 ps in signoff's sample of its tables, or by more than its share (3% or 1.2 ps) in the corner playback of the fitted model. `config/exclusions.toml` gives each cell's largest miss and `signoff/pending` lists each. The models are those of `reports/refit.md` (commit 9d610c1). At `nominal` the two kept cells stay within 0.59 of the 5% or 2 ps bound on every entry of every table, each against the slowest side state of the entry (a run of `luprox validate --workers 4` on these models, the gate that `make check` runs). The mux's select tables therefore hold the slower of a rising and a falling S and overstate a rising S, most at slow input transitions. Use them for maximum delays only: a hold check through S is optimistic, and a whole path through a rising S fails the 10% bound of timed paths.

## Time

The full fit of `reports/fit.md` took 5,928 s on eight workers (commit 4ba8103), the two devices side by side on four each. The nominal stages took 364 s (nfet) and 1,418 s (pfet), the greedy search 4,479 s (10 indices) and 2,452 s (4 indices), and the last refit on every bias 584 s and 2,057 s. The full fit was not timed on two cores. That fit's models record no trust region, so `reports/refit.md` refitted them once from the first radius: 0 iterations for the nfet, and 94 for the pfet, whose objective fell from 0.111994 to 0.111913; it took 1,088 s with `--workers 16` on eight cores. The CI refit from `tests/cases/fitted/` goes on from the recorded trust region and took 0 iterations per device and 70 s on two cores (the clean-clone run below).

A clean-clone `.ci/run` of commit 83c4e4a on two cores (`taskset -c 0,1`, empty HOME) ended with exit 0 after 1,475 s. It built luprox and its tests in 213 s, ran the unit tests in 131 s and the hand-card playback in 33 s, sampled and swept in 60 s, refitted in 70 s, chose the index from the dense grid in 147 s, wrote the `nominal` library in 56 s, ran the corner playback in 92 s, `luprox validate` in 261 s (7,568 entries at 34 points) and the Jacobian benchmark in 44 s, and ended with `signoff run` in 366 s, of which the two fault builds took 363 s. signoff's last line was `SIGNOFF OPEN`: `logic` and `arcs` passed, and `liberty` and `faults` failed only on rows of `signoff/pending`.

## Workers

`WORKERS` sets the number of parallel jobs, and defaults to the number of cores (`nproc`). `make` passes it to the compiler, the ngspice runs of the sweep, the fit, the transients of `luprox liberty`, `ctest` and `signoff run -j`, and exports it to the fault builds.

| how you run it | how you set it |
|---|---|
| `make`, `make check` | `make WORKERS=2 check`, or `WORKERS` in the environment |
| `.ci/run` | `WORKERS=2 .ci/run`, which hands it to `make` |
| `tests/faults/rebuild.sh` | `WORKERS` in the environment, 2 when unset |
| a single stage | `--workers N` on `luprox sweep`, `fit` or `liberty` |

## Tools

| tool | used for |
|---|---|
| ngspice | training sweeps, delvto read-back and the reference runs of the tests |
| OpenSTA, Yosys | reading every Liberty file that luprox writes |
| `signoff` | the project's sign-off, which simulates every cell again in ngspice and judges the libraries |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/luprox.toml` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and it is not a sign-off. Every unmet figure and every part not yet built is listed there, and no release is cut while the list holds a row.

## Stages

The binary is `build/cmake/luprox`. Each stage reads the files of the stage before it, so you can rerun one alone.

| stage | command | writes |
|---|---|---|
| sample | `build/cmake/luprox sample` | `build/points/training.csv`, `build/points/unseen.csv` |
| sweep | `build/cmake/luprox sweep` | `build/data/DEVICE/POINT.csv` |
| fit | `build/cmake/luprox fit` | `build/model/DEVICE.json`, `build/reports/fit.md` |
| netlist | `build/cmake/luprox netlist --all` or `--point l=0.165,dvtn=0.04,dvtp=0.02,temp=85` | `build/netlists/NAME/CELL.sp` |
| index | the first step of `build/cmake/luprox liberty`, when `build/lib/index.json` is missing | `build/lib/index.json` |
| liberty | `build/cmake/luprox liberty --all-corners` or `--point l=0.165,dvtn=0.04,dvtp=0.02,temp=85` | `build/lib/NAME/luprox_NAME.lib` |

NAME is the corner's name, or for any other point its label (`l165_n040_p020_t085`). The user guide is in `doc/`.

## The device model

Both devices use BSIM4 v4.5 (`src/model/bsim4.hpp`), evaluated in the project's own C++ and held to ngspice's `bsim4v5` device. `luprox fit` fits it from the BSIM4 defaults in the stages of an ordinary extraction, then chooses the process indices by the greedy search of the paper. The committed models are those of `reports/refit.md` (commit 9d610c1): the fit of `reports/fit.md` (commit 4ba8103), refitted once from its own models. Their relative RMS of Id is 0.82% (nfet) and 11.1% (pfet) on the training points, and 1.48% and 14.7% at the unseen points, and Id at the switching level misses by 1.8% (nfet) and 13.3% (pfet) RMS at the unseen points.

| command | writes |
|---|---|
| `build/cmake/luprox fit` | `build/model/DEVICE.json` and the fit report at `--report PATH` |
| `build/cmake/luprox effect --device DEVICE --names a,b` | prints, as CSV, the largest relative change of any training quantity when each named parameter moves by its scale from the fit's start, with the quantity, point and bias |
| `build/cmake/luprox parameters --json` | prints the parameter table with defaults, bounds, groups, start values, scales and the free lists |
| `scripts/kit_structure.py --write config/free_parameters.toml` | asks ngspice for the kit's bins at the luprox geometry, measures each parameter their cards set with `luprox effect`, and writes the free list of each device, which `nfet_free` and `pfet_free` in `src/model/bsim4_parameters.cpp` must equal |
| `build/cmake/luprox card --corner NAME`, or `--all-corners`, or `--point ...` | `build/cards/NAME/luprox_NAME.spice`, an ngspice card of the fitted model that a cell netlist can include in place of the kit |
| `build/cmake/luprox playback --card FILE` | runs every arc of the cells on the card in the luprox solver and in ngspice, and prints the solver's error and the time per transient of each simulator, overall and per cell (`--report PATH` writes the tables) |
| `build/cmake/luprox step-study --corner NAME` | halves ngspice's maximum step on the kit at the dense grid's fastest and slowest entry of every arc, chooses the widest step that holds 0.5% or 0.1 ps, and times a transient of each cell there (`--report PATH`) |
| `build/cmake/luprox validate` | writes the library of each of the 34 unseen points with the exclusions in force, runs ngspice on the kit at every index entry and between them at the six corners and at seven entries of each table at the other points, thinned evenly to 10 minutes of ngspice on two cores, and fails on any entry past 5% or 2 ps (`--report PATH`, `--plots` for PNG histograms under `build/validation/plots/`); `--every-cell --corners-only` keeps every cell to measure it, and does not fail |
| `build/cmake/luprox playback --all-corners`, or `--corner NAME` | runs every arc of the cells at the corners in the luprox solver, in ngspice on each corner's card and in ngspice on the kit, and reports the solver error (0.5% or 0.2 ps) and the model error (3% or 1.2 ps) per cell, arc and corner; any miss of a cell that is not left out fails the run |
