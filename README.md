# luprox

luprox extracts a process-aware compact model of the sky130 devices `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` from its own ngspice runs, times the luprox cells with that model in its own transient solver, and writes a Liberty file for any process point. A process point is a channel length (0.15 to 0.21 µm), a threshold shift for each device type (−0.05 to +0.10 V) and a temperature (−40 to 125 °C), at a supply of 1.8 V. The extraction follows the paper "TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2), with ngspice runs of the kit's BSIM4 models in place of TCAD.

## Fresh machine

You need Debian 13 with the sky130A kit in `$PDK_ROOT`, ngspice, OpenSTA (`sta`), Yosys and `signoff` on the PATH. Both commands below first install the Debian packages that the build uses (`scripts/install-deps.sh`, which calls `apt-get` and needs root or sudo).

| command | what it does |
|---|---|
| `make` | the main job on the installed kit: samples the process space, sweeps both devices in ngspice, fits the models, and writes the netlists and the Liberty files of the six signoff corners into `build/lib/` |
| `make check` | the tests: builds, runs the unit tests, runs the stages, reads every library with OpenSTA and Yosys, checks the pending list, and ends with `signoff run signoff/luprox.toml` |

`.ci/run` runs `make check` on a fresh clone.

## Tools

| tool | used for |
|---|---|
| ngspice | training sweeps, delvto read-back and the reference runs of the tests |
| OpenSTA, Yosys | reading every Liberty file that luprox writes |
| `signoff` | the project's sign-off, which simulates every cell again in ngspice and judges the libraries |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/luprox.toml` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and it is not a sign-off. Every unmet figure and every part not yet built is listed there, and no release is cut while the list holds a row.

## Stages

| stage | command | writes |
|---|---|---|
| sample | `luprox sample` | `build/points/training.csv`, `build/points/unseen.csv` |
| sweep | `luprox sweep` | `build/data/DEVICE/POINT.csv` |
| fit | `luprox fit` | `build/model/DEVICE.json`, `reports/fit.md` |
| netlist | `luprox netlist --all` | `build/netlists/CORNER/CELL.sp` |
| liberty | `luprox liberty --all-corners` or `--point l=0.165,dvtn=0.04,dvtp=0.02,temp=85` | `build/lib/NAME/luprox_NAME.lib` |

The user guide is in `doc/`.
