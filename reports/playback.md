# Playback at the signoff corners

Written by `luprox playback --all-corners --models build/model --reference-step 1 --workers 8`.

The model files were written by `luprox fit at commit 3e7516b: luprox fit --device all --workers 8 --report reports/fit.md`.

Every arc, side state and input edge of the cells runs at each corner's temperature in the luprox solver on the BSIM4 model, in ngspice on the corner's luprox card, and in ngspice on the kit with the corner's threshold lines. The input is a straight ramp whose 20% to 80% time is the entry's transition. Delay is taken at 50% of the supply and slew from 20% to 80%. The solver runs at its own maximum step of 10 ps.

Both ngspice runs halve their maximum step case by case until a halving moves delay and slew by less than a tenth of the solver's bound. The first step is 1 ps for an entry whose bound is the 0.2 ps floor. An entry whose solver bound is 2 or 4 times the floor starts at 2 or 4 times that step, because ngspice's step error grows with the step. The card references settled with 7 at 0.25 ps, 101 at 0.5 ps, 48 at 1 ps, 204 at 2 ps, and the kit references with 7 at 0.25 ps, 101 at 0.5 ps, 48 at 1 ps, 204 at 2 ps.

The model files were written by:

- sky130_fd_pr__nfet_01v8: luprox fit at commit 3e7516b: luprox fit --device all --workers 8 --report reports/fit.md
- sky130_fd_pr__pfet_01v8: luprox fit at commit 3e7516b: luprox fit --device all --workers 8 --report reports/fit.md

The solver error is the solver against ngspice on the card, in shares of 0.5% or 0.2 ps, whichever is larger. The model error is ngspice on the card against ngspice on the kit, in shares of 3% or 1.2 ps, whichever is larger. A share above 1 is a miss. A cell that the exclusions leave out at a corner is run and reported, and its misses do not fail the run.

| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst model entry | result |
|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | 0.30 | 0.33 | slew at 1500 ps, 0.5 fF | 1.11 | 1.10 | delay at 5 ps, 0.5 fF | model miss, left out |
| nominal | luprox_inv_1 | A->Y rise | 0.05 | 0.19 | slew at 150 ps, 8 fF | 1.57 | 1.98 | slew at 50 ps, 30 fF | model miss, left out |
| nominal | luprox_nand2_1 | A->Y fall | 0.31 | 0.24 | delay at 1500 ps, 0.5 fF (B=1) | 1.94 | 0.66 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| nominal | luprox_nand2_1 | A->Y rise | 0.05 | 0.20 | slew at 1500 ps, 0.5 fF (B=1) | 1.58 | 1.98 | slew at 50 ps, 30 fF (B=1) | model miss, left out |
| nominal | luprox_nand2_1 | B->Y fall | 0.30 | 0.27 | delay at 1500 ps, 0.5 fF (A=1) | 3.35 | 1.12 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| nominal | luprox_nand2_1 | B->Y rise | 0.05 | 0.19 | slew at 1500 ps, 0.5 fF (A=1) | 1.71 | 2.81 | slew at 5 ps, 0.5 fF (A=1) | model miss, left out |
| nominal | luprox_nor2_1 | A->Y fall | 0.32 | 0.27 | delay at 1500 ps, 0.5 fF (B=0) | 1.16 | 1.05 | delay at 5 ps, 0.5 fF (B=0) | model miss, left out |
| nominal | luprox_nor2_1 | A->Y rise | 0.02 | 0.17 | slew at 1500 ps, 0.5 fF (B=0) | 1.70 | 2.48 | slew at 5 ps, 0.5 fF (B=0) | model miss, left out |
| nominal | luprox_nor2_1 | B->Y fall | 0.30 | 0.28 | delay at 1500 ps, 0.5 fF (A=0) | 1.49 | 1.17 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| nominal | luprox_nor2_1 | B->Y rise | 0.06 | 0.28 | slew at 1500 ps, 0.5 fF (A=0) | 1.74 | 2.53 | slew at 5 ps, 0.5 fF (A=0) | model miss, left out |
| kit_point | luprox_inv_1 | A->Y fall | 0.13 | 0.27 | slew at 150 ps, 8 fF | 2.22 | 2.33 | slew at 1500 ps, 0.5 fF | model miss, left out |
| kit_point | luprox_inv_1 | A->Y rise | 0.03 | 0.17 | slew at 150 ps, 8 fF | 3.13 | 2.11 | delay at 1500 ps, 0.5 fF | model miss, left out |
| kit_point | luprox_nand2_1 | A->Y fall | 0.07 | 0.20 | slew at 150 ps, 8 fF (B=1) | 2.78 | 1.76 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| kit_point | luprox_nand2_1 | A->Y rise | 0.03 | 0.16 | slew at 1500 ps, 0.5 fF (B=1) | 3.60 | 1.94 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| kit_point | luprox_nand2_1 | B->Y fall | 0.15 | 0.25 | slew at 1500 ps, 0.5 fF (A=1) | 1.82 | 2.24 | slew at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| kit_point | luprox_nand2_1 | B->Y rise | 0.03 | 0.16 | slew at 1500 ps, 0.5 fF (A=1) | 1.67 | 1.83 | slew at 150 ps, 8 fF (A=1) | model miss, left out |
| kit_point | luprox_nor2_1 | A->Y fall | 0.12 | 0.25 | slew at 150 ps, 8 fF (B=0) | 4.02 | 1.42 | delay at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| kit_point | luprox_nor2_1 | A->Y rise | 0.02 | 0.17 | slew at 1500 ps, 0.5 fF (B=0) | 0.99 | 2.67 | slew at 5 ps, 0.5 fF (B=0) | model miss, left out |
| kit_point | luprox_nor2_1 | B->Y fall | 0.12 | 0.23 | slew at 150 ps, 8 fF (A=0) | 1.57 | 1.42 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| kit_point | luprox_nor2_1 | B->Y rise | 0.03 | 0.25 | slew at 1500 ps, 0.5 fF (A=0) | 1.01 | 2.71 | slew at 5 ps, 0.5 fF (A=0) | model miss, left out |
| slow_hot | luprox_inv_1 | A->Y fall | 0.29 | 0.34 | slew at 1500 ps, 0.5 fF | 1.69 | 0.49 | delay at 5 ps, 0.5 fF | model miss, left out |
| slow_hot | luprox_inv_1 | A->Y rise | 0.07 | 0.20 | slew at 1500 ps, 0.5 fF | 4.15 | 3.11 | delay at 5 ps, 0.5 fF | model miss, left out |
| slow_hot | luprox_nand2_1 | A->Y fall | 0.12 | 0.22 | slew at 1500 ps, 0.5 fF (B=1) | 2.79 | 0.84 | delay at 5 ps, 0.5 fF (B=1) | model miss, left out |
| slow_hot | luprox_nand2_1 | A->Y rise | 0.06 | 0.23 | slew at 1500 ps, 0.5 fF (B=1) | 4.79 | 3.12 | delay at 5 ps, 0.5 fF (B=1) | model miss, left out |
| slow_hot | luprox_nand2_1 | B->Y fall | 0.14 | 0.24 | slew at 1500 ps, 0.5 fF (A=1) | 1.14 | 0.84 | delay at 5 ps, 0.5 fF (A=1) | model miss, left out |
| slow_hot | luprox_nand2_1 | B->Y rise | 0.06 | 0.18 | slew at 1500 ps, 0.5 fF (A=1) | 4.85 | 3.01 | delay at 5 ps, 0.5 fF (A=1) | model miss, left out |
| slow_hot | luprox_nor2_1 | A->Y fall | 0.23 | 0.26 | slew at 1500 ps, 0.5 fF (B=0) | 1.80 | 0.49 | delay at 5 ps, 0.5 fF (B=0) | model miss, left out |
| slow_hot | luprox_nor2_1 | A->Y rise | 0.03 | 0.15 | slew at 1500 ps, 0.5 fF (B=0) | 4.87 | 2.17 | delay at 5 ps, 0.5 fF (B=0) | model miss, left out |
| slow_hot | luprox_nor2_1 | B->Y fall | 0.10 | 0.20 | slew at 1500 ps, 0.5 fF (A=0) | 1.71 | 0.59 | delay at 5 ps, 0.5 fF (A=0) | model miss, left out |
| slow_hot | luprox_nor2_1 | B->Y rise | 0.05 | 0.27 | slew at 1500 ps, 0.5 fF (A=0) | 3.77 | 2.11 | delay at 5 ps, 0.5 fF (A=0) | model miss, left out |
| fast_cold | luprox_inv_1 | A->Y fall | 0.16 | 0.26 | slew at 150 ps, 8 fF | 2.45 | 2.05 | delay at 1500 ps, 0.5 fF | model miss, left out |
| fast_cold | luprox_inv_1 | A->Y rise | 0.04 | 0.16 | slew at 150 ps, 8 fF | 3.68 | 1.80 | delay at 1500 ps, 0.5 fF | model miss, left out |
| fast_cold | luprox_nand2_1 | A->Y fall | 0.10 | 0.21 | slew at 150 ps, 8 fF (B=1) | 1.56 | 1.52 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| fast_cold | luprox_nand2_1 | A->Y rise | 0.03 | 0.15 | slew at 150 ps, 8 fF (B=1) | 4.00 | 1.80 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| fast_cold | luprox_nand2_1 | B->Y fall | 0.17 | 0.24 | slew at 1500 ps, 0.5 fF (A=1) | 1.96 | 1.85 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| fast_cold | luprox_nand2_1 | B->Y rise | 0.04 | 0.15 | slew at 1500 ps, 0.5 fF (A=1) | 2.53 | 1.92 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| fast_cold | luprox_nor2_1 | A->Y fall | 0.14 | 0.29 | slew at 150 ps, 8 fF (B=0) | 0.89 | 1.14 | slew at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| fast_cold | luprox_nor2_1 | A->Y rise | 0.02 | 0.12 | slew at 1500 ps, 0.5 fF (B=0) | 1.99 | 2.94 | slew at 5 ps, 0.5 fF (B=0) | model miss, left out |
| fast_cold | luprox_nor2_1 | B->Y fall | 0.28 | 0.27 | delay at 1500 ps, 0.5 fF (A=0) | 2.08 | 1.47 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| fast_cold | luprox_nor2_1 | B->Y rise | 0.04 | 0.23 | slew at 1500 ps, 0.5 fF (A=0) | 1.49 | 2.99 | slew at 5 ps, 0.5 fF (A=0) | model miss, left out |
| skew_np | luprox_inv_1 | A->Y fall | 0.09 | 0.20 | slew at 150 ps, 8 fF | 1.45 | 2.65 | slew at 1500 ps, 0.5 fF | model miss, left out |
| skew_np | luprox_inv_1 | A->Y rise | 0.04 | 0.31 | slew at 1500 ps, 0.5 fF | 4.62 | 2.31 | delay at 1500 ps, 0.5 fF | model miss, left out |
| skew_np | luprox_nand2_1 | A->Y fall | 0.04 | 0.20 | slew at 1500 ps, 0.5 fF (B=1) | 2.61 | 2.11 | delay at 5 ps, 0.5 fF (B=1) | model miss, left out |
| skew_np | luprox_nand2_1 | A->Y rise | 0.04 | 0.32 | slew at 1500 ps, 0.5 fF (B=1) | 4.00 | 2.02 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| skew_np | luprox_nand2_1 | B->Y fall | 0.04 | 0.21 | slew at 1500 ps, 0.5 fF (A=1) | 0.97 | 2.87 | slew at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| skew_np | luprox_nand2_1 | B->Y rise | 0.16 | 0.34 | slew at 1500 ps, 0.5 fF (A=1) | 3.60 | 1.86 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| skew_np | luprox_nor2_1 | A->Y fall | 0.08 | 0.22 | slew at 150 ps, 8 fF (B=0) | 1.58 | 1.76 | slew at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| skew_np | luprox_nor2_1 | A->Y rise | 0.03 | 0.30 | slew at 1500 ps, 0.5 fF (B=0) | 2.46 | 1.87 | delay at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| skew_np | luprox_nor2_1 | B->Y fall | 0.08 | 0.22 | slew at 150 ps, 8 fF (A=0) | 1.90 | 1.57 | delay at 5 ps, 0.5 fF (A=0) | model miss, left out |
| skew_np | luprox_nor2_1 | B->Y rise | 0.20 | 0.33 | slew at 1500 ps, 0.5 fF (A=0) | 2.46 | 1.89 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| skew_pn | luprox_inv_1 | A->Y fall | 0.18 | 0.33 | slew at 150 ps, 8 fF | 1.01 | 0.50 | delay at 5 ps, 0.5 fF | model miss, left out |
| skew_pn | luprox_inv_1 | A->Y rise | 0.09 | 0.12 | slew at 1500 ps, 0.5 fF | 1.43 | 2.02 | slew at 1500 ps, 0.5 fF | model miss, left out |
| skew_pn | luprox_nand2_1 | A->Y fall | 0.34 | 0.23 | delay at 1500 ps, 0.5 fF (B=1) | 1.33 | 0.34 | delay at 5 ps, 0.5 fF (B=1) | model miss, left out |
| skew_pn | luprox_nand2_1 | A->Y rise | 0.09 | 0.13 | slew at 1500 ps, 0.5 fF (B=1) | 1.25 | 2.15 | slew at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| skew_pn | luprox_nand2_1 | B->Y fall | 0.30 | 0.17 | delay at 1500 ps, 0.5 fF (A=1) | 5.38 | 0.45 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| skew_pn | luprox_nand2_1 | B->Y rise | 0.08 | 0.14 | slew at 1500 ps, 0.5 fF (A=1) | 1.02 | 2.82 | slew at 5 ps, 0.5 fF (A=1) | model miss, left out |
| skew_pn | luprox_nor2_1 | A->Y fall | 0.24 | 0.29 | slew at 150 ps, 8 fF (B=0) | 1.07 | 0.50 | delay at 5 ps, 0.5 fF (B=0) | model miss, left out |
| skew_pn | luprox_nor2_1 | A->Y rise | 0.04 | 0.17 | slew at 5 ps, 0.5 fF (B=0) | 1.48 | 1.45 | delay at 5 ps, 0.5 fF (B=0) | model miss, left out |
| skew_pn | luprox_nor2_1 | B->Y fall | 0.48 | 0.32 | delay at 1500 ps, 0.5 fF (A=0) | 4.85 | 0.47 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| skew_pn | luprox_nor2_1 | B->Y rise | 0.02 | 0.13 | slew at 1500 ps, 0.5 fF (A=0) | 1.01 | 1.90 | slew at 1500 ps, 0.5 fF (A=0) | model miss, left out |

60 arcs at 6 corners from 360 entries in each simulation. 0 judged arcs miss a bound, and 60 arcs are left out. The largest solver error is 0.48 (skew_pn luprox_nor2_1 B->Y fall, delay at 1500 ps, 0.5 fF (A=0)), and the largest model error is 5.38 (skew_pn luprox_nand2_1 B->Y fall, delay at 1500 ps, 0.5 fF (A=1)). The run took 13.6 s on 8 workers.

Cells left out by the exclusions:

- luprox_inv_1 at fast_cold: delay A-Y/rise/between the table gives 96.16 ps at slew 495.2 ps (a straight ramp), load 1.001 fF; ngspice 107.6 ps (-10.7%, allowed 5.38 ps) from A=1; if the entries around it are right, the index needs more points; playback A->Y rise: model error 3.68 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF
- luprox_inv_1 at kit_point: delay A-Y/rise the table gives 186.9 ps at slew 434.1 ps (a straight ramp), load 9.113 fF; ngspice 196.8 ps (-5.0%, allowed 9.84 ps) from A=1; playback A->Y rise: model error 3.13 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF
- luprox_inv_1 at nominal: slew A-Y/rise/between the table gives 142.8 ps at slew 37.48 ps (a straight ramp), load 12.82 fF; ngspice 135.1 ps (+5.7%, allowed 6.75 ps) from A=1; if the entries around it are right, the index needs more points; playback A->Y rise: model error 1.98 of 3% or 1.2 ps, slew at 50 ps, 30 fF
- luprox_inv_1 at skew_np: delay A-Y/rise the table gives -10.75 ps at slew 913.5 ps (a straight ramp), load 0.7815 fF; ngspice -4.658 ps (+130.8%, allowed 2 ps) from A=1; playback A->Y rise: model error 4.62 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF
- luprox_inv_1 at skew_pn: playback A->Y rise: model error 2.02 of 3% or 1.2 ps, slew at 1500 ps, 0.5 fF
- luprox_inv_1 at slow_hot: delay A-Y/rise/between the table gives 592 ps at slew 68.1 ps (a straight ramp), load 69.69 fF; ngspice 667.9 ps (-11.4%, allowed 33.4 ps) from A=1; if the entries around it are right, the index needs more points; playback A->Y rise: model error 4.15 of 3% or 1.2 ps, delay at 5 ps, 0.5 fF
- luprox_nand2_1 at fast_cold: delay A-Y/rise the table gives 78.38 ps at slew 338.8 ps (a straight ramp), load 0.5 fF; ngspice 87.26 ps (-10.2%, allowed 4.36 ps) from A=1 B=1; playback A->Y rise: model error 4.00 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (B=1)
- luprox_nand2_1 at kit_point: playback A->Y rise: model error 3.60 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (B=1)
- luprox_nand2_1 at nominal: slew B-Y/rise the table gives 147.5 ps at slew 161 ps (a straight ramp), load 11.39 fF; ngspice 138.2 ps (+6.7%, allowed 6.91 ps) from A=1 B=1; playback B->Y fall: model error 3.35 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (A=1)
- luprox_nand2_1 at skew_np: delay A-Y/rise/between the table gives 38.44 ps at slew 301.6 ps (a straight ramp), load 1.565 fF; ngspice 43.72 ps (-12.1%, allowed 2.19 ps) from A=1 B=1; if the entries around it are right, the index needs more points; playback A->Y rise: model error 4.00 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (B=1)
- luprox_nand2_1 at skew_pn: slew B-Y/rise/between the table gives 83.59 ps at slew 111.8 ps (a straight ramp), load 2.685 fF; ngspice 78.53 ps (+6.5%, allowed 3.93 ps) from A=1 B=1; if the entries around it are right, the index needs more points; playback B->Y fall: model error 5.38 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (A=1)
- luprox_nand2_1 at slow_hot: delay A-Y/rise the table gives 321.3 ps at slew 59.7 ps (a straight ramp), load 34.79 fF; ngspice 361.5 ps (-11.1%, allowed 18.1 ps) from A=1 B=1; playback B->Y rise: model error 4.85 of 3% or 1.2 ps, delay at 5 ps, 0.5 fF (A=1)
- luprox_nor2_1 at fast_cold: slew A-Y/rise the table gives 132.6 ps at slew 13.48 ps (a straight ramp), load 5.831 fF; ngspice 125.2 ps (+5.9%, allowed 6.26 ps) from A=1 B=0; playback B->Y rise: model error 2.99 of 3% or 1.2 ps, slew at 5 ps, 0.5 fF (A=0)
- luprox_nor2_1 at kit_point: slew A-Y/rise the table gives 166.2 ps at slew 161 ps (a straight ramp), load 7.289 fF; ngspice 156.8 ps (+6.0%, allowed 7.84 ps) from A=1 B=0; playback A->Y fall: model error 4.02 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (B=0)
- luprox_nor2_1 at nominal: slew A-Y/rise/between the table gives 256.4 ps at slew 111.8 ps (a straight ramp), load 10.25 fF; ngspice 241.6 ps (+6.1%, allowed 12.1 ps) from A=1 B=0; if the entries around it are right, the index needs more points; playback B->Y rise: model error 2.53 of 3% or 1.2 ps, slew at 5 ps, 0.5 fF (A=0)
- luprox_nor2_1 at skew_np: slew B-Y/rise/between the table gives 227.4 ps at slew 9.241 ps (a straight ramp), load 12.82 fF; ngspice 215.7 ps (+5.4%, allowed 10.8 ps) from A=0 B=1; if the entries around it are right, the index needs more points; playback A->Y rise: model error 2.46 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (B=0)
- luprox_nor2_1 at skew_pn: playback B->Y fall: model error 4.85 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (A=0)
- luprox_nor2_1 at slow_hot: delay A-Y/rise the table gives 673 ps at slew 46.59 ps (a straight ramp), load 34.79 fF; ngspice 714.4 ps (-5.8%, allowed 35.7 ps) from A=1 B=0; playback A->Y rise: model error 4.87 of 3% or 1.2 ps, delay at 5 ps, 0.5 fF (B=0)

## Entries

Times in ps. Each share is the error of the entry against its bound.

| corner | cell | arc | side | input | load (fF) | delay solver | delay card | delay kit | slew solver | slew card | slew kit | solver delay | solver slew | model delay | model slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 10.541 | 10.542 | 11.879 | 7.161 | 7.159 | 7.025 | 0.00 | 0.01 | 1.11 | 0.11 |
| nominal | luprox_inv_1 | A->Y fall | - | 5 | 85 | 302.360 | 302.276 | 302.361 | 390.892 | 390.785 | 386.290 | 0.06 | 0.05 | 0.01 | 0.39 |
| nominal | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | -21.039 | -20.980 | -20.329 | 130.180 | 129.962 | 125.812 | 0.30 | 0.33 | 0.54 | 1.10 |
| nominal | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 810.307 | 810.342 | 805.921 | 629.755 | 629.586 | 624.416 | 0.01 | 0.05 | 0.18 | 0.28 |
| nominal | luprox_inv_1 | A->Y fall | - | 150 | 8 | 86.359 | 86.414 | 87.285 | 62.375 | 62.291 | 61.328 | 0.13 | 0.27 | 0.33 | 0.52 |
| nominal | luprox_inv_1 | A->Y fall | - | 50 | 30 | 129.999 | 130.010 | 130.941 | 141.080 | 141.026 | 139.411 | 0.02 | 0.08 | 0.24 | 0.39 |
| nominal | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 18.223 | 18.222 | 19.176 | 16.253 | 16.248 | 15.335 | 0.01 | 0.02 | 0.80 | 0.76 |
| nominal | luprox_inv_1 | A->Y rise | - | 5 | 85 | 617.511 | 617.423 | 589.735 | 883.348 | 883.308 | 833.913 | 0.03 | 0.01 | 1.57 | 1.97 |
| nominal | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 233.100 | 233.131 | 234.667 | 145.513 | 145.388 | 142.820 | 0.03 | 0.17 | 0.22 | 0.60 |
| nominal | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1295.796 | 1295.803 | 1272.321 | 973.290 | 973.215 | 928.299 | 0.00 | 0.02 | 0.62 | 1.61 |
| nominal | luprox_inv_1 | A->Y rise | - | 150 | 8 | 136.179 | 136.212 | 135.031 | 100.728 | 100.635 | 95.330 | 0.05 | 0.19 | 0.29 | 1.85 |
| nominal | luprox_inv_1 | A->Y rise | - | 50 | 30 | 247.937 | 247.930 | 239.498 | 319.149 | 319.049 | 301.141 | 0.01 | 0.06 | 1.17 | 1.98 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 20.011 | 20.010 | 21.976 | 17.888 | 17.878 | 17.629 | 0.01 | 0.05 | 1.64 | 0.21 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 515.480 | 515.423 | 513.946 | 676.069 | 676.002 | 673.820 | 0.02 | 0.02 | 0.10 | 0.11 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 31.192 | 31.254 | 33.580 | 153.821 | 153.637 | 150.674 | 0.31 | 0.24 | 1.94 | 0.66 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1031.219 | 1031.236 | 1034.582 | 834.877 | 834.773 | 833.171 | 0.00 | 0.03 | 0.11 | 0.06 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 113.501 | 113.539 | 115.600 | 87.909 | 87.819 | 87.146 | 0.07 | 0.20 | 0.59 | 0.26 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 208.560 | 208.559 | 209.797 | 247.803 | 247.686 | 246.788 | 0.00 | 0.09 | 0.20 | 0.12 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 22.628 | 22.625 | 23.441 | 21.643 | 21.635 | 20.357 | 0.01 | 0.04 | 0.68 | 1.06 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 621.948 | 621.850 | 593.774 | 888.650 | 888.617 | 838.906 | 0.03 | 0.01 | 1.58 | 1.98 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 249.325 | 249.358 | 250.405 | 169.557 | 169.388 | 166.700 | 0.03 | 0.20 | 0.14 | 0.54 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1299.211 | 1299.218 | 1275.599 | 977.672 | 977.593 | 932.339 | 0.00 | 0.02 | 0.62 | 1.62 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 140.138 | 140.174 | 138.833 | 104.961 | 104.872 | 99.263 | 0.05 | 0.17 | 0.32 | 1.88 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 252.919 | 252.911 | 244.019 | 324.460 | 324.358 | 306.134 | 0.01 | 0.06 | 1.21 | 1.98 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 27.494 | 27.488 | 27.809 | 17.933 | 17.931 | 17.645 | 0.03 | 0.01 | 0.27 | 0.24 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 522.953 | 522.887 | 519.572 | 676.052 | 676.002 | 673.819 | 0.03 | 0.01 | 0.21 | 0.11 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 43.434 | 43.500 | 39.475 | 154.453 | 154.248 | 149.253 | 0.30 | 0.27 | 3.35 | 1.12 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 936.131 | 936.135 | 925.495 | 779.694 | 779.565 | 776.382 | 0.00 | 0.03 | 0.38 | 0.14 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 114.233 | 114.243 | 113.038 | 82.406 | 82.345 | 82.130 | 0.02 | 0.15 | 0.36 | 0.09 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 216.003 | 215.990 | 214.671 | 247.816 | 247.685 | 246.790 | 0.01 | 0.11 | 0.20 | 0.12 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 35.249 | 35.248 | 34.484 | 33.321 | 33.313 | 29.940 | 0.00 | 0.04 | 0.64 | 2.81 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 636.089 | 635.996 | 604.944 | 901.462 | 901.425 | 849.262 | 0.03 | 0.01 | 1.71 | 2.05 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 332.708 | 332.776 | 323.814 | 185.213 | 185.034 | 178.631 | 0.04 | 0.19 | 0.92 | 1.19 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1314.287 | 1314.295 | 1287.814 | 986.528 | 986.460 | 939.372 | 0.00 | 0.01 | 0.69 | 1.67 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 154.164 | 154.205 | 150.395 | 114.265 | 114.211 | 106.784 | 0.05 | 0.10 | 0.84 | 2.32 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 266.182 | 266.184 | 254.590 | 336.828 | 336.723 | 316.163 | 0.00 | 0.06 | 1.52 | 2.17 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 12.405 | 12.402 | 13.799 | 9.359 | 9.360 | 9.182 | 0.01 | 0.00 | 1.16 | 0.15 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 304.179 | 304.084 | 304.150 | 393.084 | 392.981 | 388.451 | 0.06 | 0.05 | 0.01 | 0.39 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | -11.671 | -11.606 | -10.452 | 145.652 | 145.463 | 141.016 | 0.32 | 0.26 | 0.96 | 1.05 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 813.749 | 813.783 | 809.234 | 630.353 | 630.229 | 625.165 | 0.01 | 0.04 | 0.19 | 0.27 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 89.816 | 89.867 | 90.612 | 63.014 | 62.929 | 62.066 | 0.11 | 0.27 | 0.27 | 0.46 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 132.458 | 132.468 | 133.253 | 143.297 | 143.224 | 141.571 | 0.02 | 0.10 | 0.20 | 0.39 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 44.150 | 44.149 | 44.853 | 50.774 | 50.779 | 47.264 | 0.01 | 0.02 | 0.52 | 2.48 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1322.771 | 1322.722 | 1258.629 | 1825.656 | 1825.642 | 1723.041 | 0.01 | 0.00 | 1.70 | 1.98 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 314.797 | 314.813 | 313.557 | 186.366 | 186.204 | 182.742 | 0.01 | 0.17 | 0.13 | 0.63 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1917.648 | 1917.660 | 1858.724 | 1833.924 | 1833.888 | 1734.099 | 0.00 | 0.00 | 1.06 | 1.92 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 210.388 | 210.415 | 206.321 | 208.882 | 208.759 | 196.343 | 0.02 | 0.12 | 0.66 | 2.11 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 506.709 | 506.707 | 486.478 | 671.108 | 671.052 | 632.797 | 0.00 | 0.02 | 1.39 | 2.02 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 16.025 | 16.024 | 17.781 | 15.994 | 15.988 | 14.984 | 0.01 | 0.03 | 1.46 | 0.84 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 312.955 | 312.881 | 312.209 | 399.456 | 399.333 | 394.330 | 0.05 | 0.06 | 0.07 | 0.42 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 64.122 | 64.218 | 61.475 | 150.230 | 150.020 | 144.946 | 0.30 | 0.28 | 1.49 | 1.17 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 826.196 | 826.224 | 820.864 | 633.124 | 632.978 | 627.843 | 0.01 | 0.05 | 0.22 | 0.27 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 98.619 | 98.675 | 99.054 | 66.388 | 66.319 | 64.966 | 0.11 | 0.21 | 0.13 | 0.69 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 139.517 | 139.530 | 139.835 | 149.715 | 149.636 | 147.393 | 0.02 | 0.11 | 0.07 | 0.51 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 64.190 | 64.187 | 63.220 | 51.019 | 51.013 | 47.410 | 0.01 | 0.02 | 0.51 | 2.53 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1342.688 | 1342.608 | 1276.167 | 1825.664 | 1825.640 | 1723.041 | 0.01 | 0.00 | 1.74 | 1.98 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 320.470 | 320.568 | 318.676 | 193.868 | 193.592 | 187.915 | 0.06 | 0.28 | 0.20 | 1.01 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1865.968 | 1865.966 | 1801.936 | 1835.024 | 1834.998 | 1734.562 | 0.00 | 0.00 | 1.18 | 1.93 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 233.788 | 233.767 | 226.113 | 209.166 | 209.071 | 196.605 | 0.02 | 0.09 | 1.13 | 2.11 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 531.110 | 531.103 | 507.575 | 671.113 | 671.053 | 632.797 | 0.00 | 0.02 | 1.55 | 2.02 |
| kit_point | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 9.310 | 9.311 | 10.611 | 6.663 | 6.663 | 6.521 | 0.00 | 0.00 | 1.08 | 0.12 |
| kit_point | luprox_inv_1 | A->Y fall | - | 5 | 85 | 284.698 | 284.618 | 282.574 | 369.617 | 369.519 | 363.431 | 0.06 | 0.05 | 0.24 | 0.56 |
| kit_point | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 11.749 | 11.757 | 14.418 | 156.023 | 155.816 | 145.631 | 0.04 | 0.27 | 2.22 | 2.33 |
| kit_point | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 779.070 | 779.099 | 774.086 | 616.808 | 616.674 | 610.315 | 0.01 | 0.04 | 0.22 | 0.35 |
| kit_point | luprox_inv_1 | A->Y fall | - | 150 | 8 | 82.255 | 82.308 | 83.041 | 61.564 | 61.480 | 60.433 | 0.13 | 0.27 | 0.29 | 0.58 |
| kit_point | luprox_inv_1 | A->Y fall | - | 50 | 30 | 122.814 | 122.825 | 122.974 | 133.329 | 133.276 | 131.104 | 0.02 | 0.08 | 0.04 | 0.55 |
| kit_point | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 13.366 | 13.364 | 14.981 | 13.189 | 13.186 | 12.768 | 0.01 | 0.01 | 1.35 | 0.35 |
| kit_point | luprox_inv_1 | A->Y rise | - | 5 | 85 | 475.968 | 475.887 | 481.652 | 722.894 | 722.885 | 702.854 | 0.03 | 0.00 | 0.40 | 0.95 |
| kit_point | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 114.143 | 114.126 | 125.967 | 174.005 | 173.883 | 163.534 | 0.03 | 0.14 | 3.13 | 2.11 |
| kit_point | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1044.043 | 1044.044 | 1072.455 | 913.819 | 913.757 | 875.835 | 0.00 | 0.01 | 0.88 | 1.44 |
| kit_point | luprox_inv_1 | A->Y rise | - | 150 | 8 | 109.419 | 109.436 | 113.614 | 93.918 | 93.837 | 89.414 | 0.03 | 0.17 | 1.23 | 1.65 |
| kit_point | luprox_inv_1 | A->Y rise | - | 50 | 30 | 192.036 | 192.034 | 196.212 | 261.073 | 260.995 | 253.705 | 0.00 | 0.06 | 0.71 | 0.96 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 17.321 | 17.320 | 19.375 | 16.130 | 16.127 | 15.872 | 0.00 | 0.01 | 1.71 | 0.21 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 473.905 | 473.848 | 472.183 | 622.863 | 622.793 | 620.349 | 0.02 | 0.02 | 0.12 | 0.13 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 60.728 | 60.739 | 66.256 | 175.491 | 175.317 | 166.539 | 0.04 | 0.20 | 2.78 | 1.76 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 980.837 | 980.852 | 987.421 | 796.126 | 796.018 | 794.216 | 0.00 | 0.03 | 0.22 | 0.08 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 106.987 | 107.025 | 109.345 | 83.607 | 83.523 | 82.822 | 0.07 | 0.20 | 0.71 | 0.28 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 192.270 | 192.274 | 193.495 | 228.018 | 227.937 | 226.950 | 0.00 | 0.07 | 0.21 | 0.14 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 16.610 | 16.609 | 18.331 | 17.606 | 17.608 | 17.002 | 0.01 | 0.01 | 1.44 | 0.50 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 479.276 | 479.204 | 484.849 | 727.263 | 727.243 | 707.063 | 0.03 | 0.01 | 0.39 | 0.95 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 117.176 | 117.158 | 131.325 | 197.496 | 197.340 | 186.462 | 0.03 | 0.16 | 3.60 | 1.94 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1045.456 | 1045.456 | 1074.361 | 918.790 | 918.724 | 880.093 | 0.00 | 0.01 | 0.90 | 1.46 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 112.616 | 112.632 | 116.848 | 97.031 | 96.955 | 92.385 | 0.03 | 0.16 | 1.20 | 1.65 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 195.643 | 195.638 | 199.705 | 265.399 | 265.354 | 257.915 | 0.01 | 0.03 | 0.68 | 0.96 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 24.113 | 24.108 | 24.583 | 16.201 | 16.198 | 15.891 | 0.03 | 0.01 | 0.40 | 0.26 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 480.691 | 480.635 | 477.202 | 622.865 | 622.794 | 620.350 | 0.02 | 0.02 | 0.24 | 0.13 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 68.636 | 68.689 | 72.661 | 167.314 | 167.102 | 156.599 | 0.15 | 0.25 | 1.82 | 2.24 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 908.623 | 908.632 | 906.762 | 736.103 | 735.983 | 731.077 | 0.00 | 0.03 | 0.07 | 0.22 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 108.605 | 108.619 | 108.240 | 77.156 | 77.105 | 76.755 | 0.03 | 0.13 | 0.12 | 0.15 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 199.132 | 199.120 | 198.042 | 228.068 | 227.935 | 226.951 | 0.01 | 0.12 | 0.18 | 0.14 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 25.283 | 25.282 | 26.354 | 26.354 | 26.342 | 24.234 | 0.01 | 0.06 | 0.89 | 1.76 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 489.298 | 489.218 | 493.118 | 736.574 | 736.568 | 714.792 | 0.03 | 0.00 | 0.26 | 1.02 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 179.259 | 179.263 | 188.694 | 190.819 | 190.664 | 181.951 | 0.01 | 0.16 | 1.67 | 1.60 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1058.286 | 1058.289 | 1084.995 | 923.362 | 923.277 | 884.001 | 0.00 | 0.02 | 0.82 | 1.48 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 123.102 | 123.118 | 125.701 | 102.115 | 102.038 | 96.736 | 0.03 | 0.15 | 0.69 | 1.83 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 205.138 | 205.139 | 207.624 | 274.387 | 274.346 | 265.393 | 0.00 | 0.03 | 0.40 | 1.12 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 11.078 | 11.076 | 12.408 | 8.740 | 8.739 | 8.554 | 0.01 | 0.00 | 1.11 | 0.15 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 286.444 | 286.356 | 284.256 | 371.718 | 371.596 | 365.462 | 0.06 | 0.07 | 0.25 | 0.56 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 11.324 | 11.343 | 16.168 | 161.498 | 161.321 | 154.711 | 0.09 | 0.22 | 4.02 | 1.42 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 782.100 | 782.132 | 776.880 | 617.753 | 617.593 | 611.411 | 0.01 | 0.05 | 0.23 | 0.34 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 85.463 | 85.514 | 86.085 | 62.270 | 62.191 | 61.246 | 0.12 | 0.25 | 0.22 | 0.51 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 125.094 | 125.104 | 125.080 | 135.426 | 135.356 | 133.136 | 0.02 | 0.10 | 0.01 | 0.56 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 33.365 | 33.365 | 34.248 | 42.149 | 42.130 | 38.931 | 0.00 | 0.09 | 0.74 | 2.67 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1040.279 | 1040.241 | 1010.097 | 1507.813 | 1507.791 | 1427.899 | 0.01 | 0.00 | 0.99 | 1.87 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 195.550 | 195.534 | 199.909 | 193.662 | 193.498 | 188.274 | 0.02 | 0.17 | 0.73 | 0.92 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1539.765 | 1539.763 | 1530.274 | 1566.081 | 1566.051 | 1483.684 | 0.00 | 0.00 | 0.21 | 1.85 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 167.881 | 167.885 | 168.262 | 176.049 | 176.009 | 165.620 | 0.01 | 0.05 | 0.07 | 2.09 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 398.151 | 398.150 | 390.086 | 554.211 | 554.181 | 524.203 | 0.00 | 0.01 | 0.69 | 1.91 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 14.403 | 14.402 | 16.105 | 14.976 | 14.975 | 13.988 | 0.00 | 0.01 | 1.42 | 0.82 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 294.030 | 293.957 | 291.245 | 377.758 | 377.638 | 370.949 | 0.05 | 0.06 | 0.31 | 0.60 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 73.658 | 73.703 | 77.337 | 158.538 | 158.365 | 151.874 | 0.12 | 0.22 | 1.57 | 1.42 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 793.355 | 793.388 | 787.469 | 620.831 | 620.673 | 614.140 | 0.01 | 0.05 | 0.25 | 0.35 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 93.653 | 93.707 | 94.028 | 65.744 | 65.668 | 64.092 | 0.11 | 0.23 | 0.11 | 0.82 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 131.300 | 131.312 | 130.921 | 141.474 | 141.421 | 138.557 | 0.02 | 0.07 | 0.10 | 0.69 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 48.097 | 48.093 | 48.645 | 42.363 | 42.367 | 39.120 | 0.02 | 0.02 | 0.38 | 2.71 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1054.902 | 1054.831 | 1023.769 | 1507.808 | 1507.791 | 1427.899 | 0.01 | 0.00 | 1.01 | 1.87 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 213.651 | 213.679 | 213.673 | 190.406 | 190.165 | 186.427 | 0.03 | 0.25 | 0.00 | 0.67 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1518.127 | 1518.116 | 1490.615 | 1544.906 | 1544.863 | 1464.046 | 0.00 | 0.01 | 0.61 | 1.84 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 184.942 | 184.911 | 182.835 | 174.302 | 174.242 | 164.161 | 0.03 | 0.07 | 0.38 | 2.05 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 416.908 | 416.894 | 406.976 | 554.219 | 554.181 | 524.203 | 0.01 | 0.01 | 0.81 | 1.91 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 15.464 | 15.463 | 17.490 | 10.481 | 10.477 | 10.620 | 0.00 | 0.02 | 1.69 | 0.12 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 5 | 85 | 429.003 | 428.918 | 438.333 | 566.782 | 566.728 | 575.021 | 0.04 | 0.02 | 0.72 | 0.48 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 61.943 | 62.033 | 63.692 | 130.769 | 130.546 | 131.599 | 0.29 | 0.34 | 0.87 | 0.27 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 1014.769 | 1014.794 | 1028.710 | 736.986 | 736.853 | 742.103 | 0.00 | 0.04 | 0.45 | 0.24 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 150 | 8 | 108.857 | 108.903 | 112.080 | 73.217 | 73.143 | 73.128 | 0.08 | 0.20 | 0.94 | 0.01 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 50 | 30 | 178.285 | 178.287 | 183.165 | 204.672 | 204.606 | 207.638 | 0.00 | 0.06 | 0.89 | 0.49 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 21.701 | 21.699 | 26.684 | 17.759 | 17.754 | 20.614 | 0.01 | 0.03 | 4.15 | 2.38 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 5 | 85 | 682.735 | 682.634 | 773.820 | 976.889 | 976.869 | 1075.748 | 0.03 | 0.00 | 3.93 | 3.06 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 220.850 | 220.922 | 228.541 | 147.634 | 147.489 | 149.819 | 0.07 | 0.20 | 1.11 | 0.52 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1375.779 | 1375.791 | 1443.061 | 1044.906 | 1044.849 | 1130.539 | 0.00 | 0.01 | 1.55 | 2.53 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 150 | 8 | 146.233 | 146.280 | 156.335 | 107.808 | 107.722 | 117.462 | 0.06 | 0.16 | 2.14 | 2.76 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 50 | 30 | 273.646 | 273.628 | 308.585 | 352.793 | 352.704 | 389.012 | 0.01 | 0.05 | 3.78 | 3.11 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 32.269 | 32.269 | 35.616 | 28.291 | 28.283 | 29.005 | 0.00 | 0.04 | 2.79 | 0.60 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 787.114 | 787.055 | 806.339 | 1046.077 | 1046.032 | 1072.942 | 0.02 | 0.01 | 0.80 | 0.84 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 131.811 | 131.891 | 134.946 | 163.242 | 163.064 | 165.772 | 0.12 | 0.22 | 0.75 | 0.54 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1337.910 | 1337.919 | 1361.803 | 1122.504 | 1122.441 | 1145.406 | 0.00 | 0.01 | 0.58 | 0.67 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 149.400 | 149.432 | 154.813 | 122.485 | 122.397 | 124.852 | 0.04 | 0.14 | 1.16 | 0.66 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 311.512 | 311.507 | 321.215 | 383.850 | 383.739 | 393.621 | 0.00 | 0.06 | 1.01 | 0.84 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 26.527 | 26.523 | 32.268 | 23.725 | 23.717 | 27.184 | 0.02 | 0.04 | 4.79 | 2.89 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 687.467 | 687.347 | 778.966 | 982.781 | 982.748 | 1082.289 | 0.03 | 0.01 | 3.92 | 3.07 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 240.520 | 240.587 | 248.942 | 174.819 | 174.618 | 177.327 | 0.06 | 0.23 | 1.12 | 0.51 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1380.263 | 1380.272 | 1448.185 | 1049.522 | 1049.450 | 1135.881 | 0.00 | 0.01 | 1.56 | 2.54 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 151.189 | 151.228 | 161.953 | 112.591 | 112.491 | 123.079 | 0.05 | 0.18 | 2.21 | 2.87 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 279.367 | 279.343 | 314.691 | 358.680 | 358.584 | 395.554 | 0.02 | 0.05 | 3.74 | 3.12 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 43.037 | 43.031 | 44.554 | 28.332 | 28.320 | 29.023 | 0.03 | 0.06 | 1.14 | 0.59 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 797.884 | 797.800 | 814.950 | 1046.069 | 1046.032 | 1072.942 | 0.02 | 0.01 | 0.70 | 0.84 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 133.064 | 133.154 | 132.516 | 163.518 | 163.323 | 163.808 | 0.14 | 0.24 | 0.16 | 0.10 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1230.782 | 1230.779 | 1249.701 | 1101.160 | 1101.092 | 1125.547 | 0.00 | 0.01 | 0.50 | 0.72 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 154.445 | 154.427 | 157.418 | 120.970 | 120.895 | 123.914 | 0.02 | 0.12 | 0.63 | 0.81 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 323.504 | 323.489 | 330.611 | 383.860 | 383.739 | 393.621 | 0.01 | 0.06 | 0.72 | 0.84 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 40.485 | 40.482 | 47.375 | 37.375 | 37.363 | 40.439 | 0.01 | 0.06 | 4.85 | 2.54 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 704.328 | 704.233 | 795.369 | 997.353 | 997.315 | 1096.493 | 0.03 | 0.01 | 3.82 | 3.01 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 341.162 | 341.258 | 340.649 | 195.974 | 195.800 | 195.743 | 0.06 | 0.18 | 0.06 | 0.01 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1397.370 | 1397.384 | 1464.954 | 1060.425 | 1060.368 | 1147.224 | 0.00 | 0.01 | 1.54 | 2.52 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 166.798 | 166.847 | 177.763 | 124.238 | 124.140 | 135.053 | 0.06 | 0.16 | 2.05 | 2.69 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 294.435 | 294.418 | 329.391 | 372.722 | 372.629 | 409.275 | 0.01 | 0.05 | 3.54 | 2.98 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 18.138 | 18.135 | 20.299 | 13.731 | 13.725 | 13.903 | 0.01 | 0.03 | 1.80 | 0.15 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 431.591 | 431.489 | 440.935 | 569.996 | 569.921 | 578.282 | 0.05 | 0.03 | 0.71 | 0.48 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 75.014 | 75.099 | 77.833 | 148.959 | 148.764 | 150.054 | 0.23 | 0.26 | 1.17 | 0.29 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 1018.992 | 1019.018 | 1032.998 | 737.979 | 737.860 | 743.131 | 0.01 | 0.03 | 0.45 | 0.24 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 113.102 | 113.146 | 116.235 | 74.520 | 74.435 | 74.600 | 0.08 | 0.23 | 0.89 | 0.07 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 181.942 | 181.944 | 186.684 | 207.907 | 207.800 | 210.903 | 0.00 | 0.10 | 0.85 | 0.49 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 52.964 | 52.963 | 62.022 | 59.419 | 59.423 | 63.561 | 0.01 | 0.01 | 4.87 | 2.17 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1543.014 | 1542.959 | 1628.023 | 2102.955 | 2102.933 | 2210.797 | 0.01 | 0.00 | 1.74 | 1.63 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 308.773 | 308.818 | 321.148 | 196.829 | 196.683 | 201.561 | 0.03 | 0.15 | 1.28 | 0.81 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 2133.603 | 2133.619 | 2212.562 | 2103.731 | 2103.706 | 2210.852 | 0.00 | 0.00 | 1.19 | 1.62 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 236.746 | 236.779 | 251.504 | 241.654 | 241.537 | 254.851 | 0.03 | 0.10 | 1.95 | 1.74 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 589.669 | 589.669 | 626.243 | 773.778 | 773.724 | 813.913 | 0.00 | 0.01 | 1.95 | 1.65 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 25.505 | 25.506 | 27.555 | 24.058 | 24.039 | 23.942 | 0.00 | 0.10 | 1.71 | 0.08 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 445.615 | 445.542 | 454.163 | 580.388 | 580.305 | 588.358 | 0.03 | 0.03 | 0.63 | 0.46 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 169.703 | 169.786 | 169.114 | 161.377 | 161.217 | 164.130 | 0.10 | 0.20 | 0.13 | 0.59 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 1034.642 | 1034.668 | 1047.636 | 743.498 | 743.369 | 748.708 | 0.01 | 0.03 | 0.41 | 0.24 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 124.134 | 124.180 | 126.620 | 81.140 | 81.067 | 81.402 | 0.07 | 0.18 | 0.64 | 0.14 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 193.269 | 193.273 | 197.466 | 218.086 | 217.959 | 220.794 | 0.00 | 0.12 | 0.71 | 0.43 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 77.167 | 77.168 | 87.011 | 59.701 | 59.709 | 63.745 | 0.00 | 0.02 | 3.77 | 2.11 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1566.964 | 1566.885 | 1652.169 | 2102.948 | 2102.930 | 2210.797 | 0.01 | 0.00 | 1.72 | 1.63 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 300.818 | 300.898 | 312.808 | 210.747 | 210.466 | 213.236 | 0.05 | 0.27 | 1.27 | 0.43 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 2045.012 | 2045.012 | 2131.612 | 2107.451 | 2107.427 | 2213.811 | 0.00 | 0.00 | 1.35 | 1.60 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 263.957 | 263.936 | 278.875 | 241.840 | 241.759 | 254.940 | 0.02 | 0.07 | 1.79 | 1.72 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 618.179 | 618.183 | 654.225 | 773.782 | 773.725 | 813.913 | 0.00 | 0.01 | 1.84 | 1.65 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 8.048 | 8.048 | 9.100 | 5.563 | 5.561 | 5.432 | 0.00 | 0.01 | 0.88 | 0.11 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 5 | 85 | 240.020 | 239.945 | 239.927 | 307.276 | 307.138 | 304.725 | 0.06 | 0.09 | 0.00 | 0.26 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | -39.106 | -39.101 | -42.208 | 144.256 | 144.085 | 135.740 | 0.03 | 0.24 | 2.45 | 2.05 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 689.158 | 689.191 | 683.558 | 570.446 | 570.304 | 567.032 | 0.01 | 0.05 | 0.27 | 0.19 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 150 | 8 | 72.877 | 72.936 | 73.365 | 56.864 | 56.790 | 56.084 | 0.16 | 0.26 | 0.19 | 0.42 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 50 | 30 | 106.028 | 106.039 | 106.617 | 110.840 | 110.788 | 109.907 | 0.02 | 0.09 | 0.18 | 0.27 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 13.349 | 13.347 | 14.800 | 12.936 | 12.936 | 12.373 | 0.01 | 0.00 | 1.21 | 0.47 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 5 | 85 | 475.651 | 475.569 | 484.193 | 714.585 | 714.570 | 698.431 | 0.03 | 0.00 | 0.59 | 0.77 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 165.201 | 165.181 | 185.690 | 168.751 | 168.679 | 161.701 | 0.02 | 0.08 | 3.68 | 1.44 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1093.624 | 1093.625 | 1127.327 | 887.474 | 887.396 | 847.354 | 0.00 | 0.02 | 1.00 | 1.58 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 150 | 8 | 114.138 | 114.158 | 118.636 | 91.126 | 91.055 | 86.378 | 0.04 | 0.16 | 1.26 | 1.80 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 50 | 30 | 193.244 | 193.256 | 198.396 | 258.022 | 257.933 | 251.903 | 0.01 | 0.07 | 0.86 | 0.80 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 14.193 | 14.192 | 15.698 | 12.867 | 12.860 | 12.473 | 0.01 | 0.03 | 1.25 | 0.32 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 383.624 | 383.569 | 381.868 | 498.456 | 498.372 | 495.334 | 0.03 | 0.03 | 0.15 | 0.20 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 2.243 | 2.254 | 0.381 | 160.763 | 160.598 | 153.605 | 0.05 | 0.21 | 1.56 | 1.52 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 856.030 | 856.057 | 860.142 | 709.077 | 708.956 | 707.745 | 0.01 | 0.03 | 0.16 | 0.06 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 93.581 | 93.629 | 95.269 | 73.629 | 73.552 | 72.920 | 0.10 | 0.21 | 0.57 | 0.29 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 158.601 | 158.609 | 159.327 | 182.460 | 182.356 | 181.074 | 0.01 | 0.11 | 0.15 | 0.24 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 16.619 | 16.618 | 18.154 | 17.307 | 17.304 | 16.506 | 0.01 | 0.02 | 1.28 | 0.67 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 479.039 | 478.969 | 487.458 | 718.905 | 718.876 | 702.541 | 0.03 | 0.01 | 0.58 | 0.78 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 173.253 | 173.234 | 196.864 | 190.597 | 190.533 | 182.699 | 0.02 | 0.07 | 4.00 | 1.43 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1095.599 | 1095.602 | 1129.716 | 891.732 | 891.651 | 850.939 | 0.00 | 0.02 | 1.01 | 1.59 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 117.176 | 117.195 | 121.656 | 94.271 | 94.202 | 89.386 | 0.03 | 0.15 | 1.22 | 1.80 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 196.848 | 196.846 | 201.893 | 262.267 | 262.240 | 256.014 | 0.00 | 0.02 | 0.83 | 0.81 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 19.721 | 19.717 | 19.979 | 12.934 | 12.932 | 12.490 | 0.02 | 0.01 | 0.22 | 0.37 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 389.145 | 389.100 | 386.013 | 498.473 | 498.372 | 495.334 | 0.02 | 0.04 | 0.27 | 0.20 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 17.610 | 17.644 | 15.293 | 153.158 | 152.971 | 144.931 | 0.17 | 0.24 | 1.96 | 1.85 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 795.811 | 795.826 | 794.589 | 637.725 | 637.568 | 633.330 | 0.00 | 0.05 | 0.05 | 0.22 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 94.553 | 94.577 | 94.164 | 65.967 | 65.912 | 65.498 | 0.05 | 0.17 | 0.15 | 0.21 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 163.754 | 163.746 | 162.682 | 182.457 | 182.360 | 181.077 | 0.01 | 0.11 | 0.22 | 0.24 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 25.721 | 25.719 | 26.510 | 25.906 | 25.894 | 23.635 | 0.01 | 0.06 | 0.66 | 1.88 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 489.020 | 488.926 | 495.627 | 728.137 | 728.105 | 710.269 | 0.04 | 0.01 | 0.45 | 0.84 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 234.531 | 234.516 | 253.742 | 188.370 | 188.230 | 182.388 | 0.01 | 0.15 | 2.53 | 1.07 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1108.123 | 1108.125 | 1139.995 | 896.256 | 896.176 | 855.039 | 0.00 | 0.02 | 0.93 | 1.60 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 127.596 | 127.615 | 130.428 | 99.342 | 99.276 | 93.869 | 0.03 | 0.13 | 0.72 | 1.92 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 206.528 | 206.531 | 209.943 | 271.215 | 271.163 | 263.494 | 0.00 | 0.04 | 0.54 | 0.97 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 9.518 | 9.519 | 10.590 | 7.274 | 7.273 | 7.117 | 0.00 | 0.00 | 0.89 | 0.13 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 241.462 | 241.379 | 241.328 | 308.961 | 308.862 | 306.409 | 0.07 | 0.06 | 0.01 | 0.27 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | -33.861 | -33.836 | -34.637 | 149.392 | 149.220 | 144.283 | 0.13 | 0.23 | 0.67 | 1.14 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 692.087 | 692.124 | 686.324 | 571.124 | 571.007 | 567.837 | 0.01 | 0.04 | 0.28 | 0.19 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 75.790 | 75.844 | 76.126 | 57.551 | 57.469 | 56.851 | 0.14 | 0.29 | 0.12 | 0.36 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 107.890 | 107.900 | 108.345 | 112.572 | 112.514 | 111.590 | 0.02 | 0.10 | 0.14 | 0.28 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 33.372 | 33.372 | 34.032 | 40.868 | 40.847 | 37.324 | 0.00 | 0.10 | 0.55 | 2.94 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1041.154 | 1041.114 | 1021.282 | 1488.793 | 1488.776 | 1421.223 | 0.01 | 0.00 | 0.65 | 1.58 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 238.446 | 238.425 | 253.582 | 190.786 | 190.671 | 189.057 | 0.02 | 0.12 | 1.99 | 0.28 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1582.346 | 1582.346 | 1590.445 | 1536.104 | 1536.074 | 1462.474 | 0.00 | 0.00 | 0.17 | 1.68 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 171.929 | 171.939 | 173.863 | 172.348 | 172.280 | 162.505 | 0.01 | 0.08 | 0.37 | 2.01 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 399.670 | 399.664 | 395.390 | 546.785 | 546.718 | 520.819 | 0.00 | 0.02 | 0.36 | 1.66 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 11.863 | 11.861 | 13.202 | 11.957 | 11.957 | 11.136 | 0.01 | 0.00 | 1.12 | 0.68 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 247.663 | 247.591 | 246.900 | 313.613 | 313.488 | 310.420 | 0.06 | 0.08 | 0.09 | 0.33 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 22.899 | 22.955 | 20.454 | 142.559 | 142.373 | 136.369 | 0.28 | 0.26 | 2.08 | 1.47 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 702.355 | 702.394 | 695.691 | 573.251 | 573.121 | 569.534 | 0.01 | 0.05 | 0.32 | 0.21 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 83.229 | 83.285 | 83.166 | 60.263 | 60.181 | 58.854 | 0.13 | 0.27 | 0.05 | 0.75 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 112.919 | 112.931 | 112.970 | 117.289 | 117.230 | 115.600 | 0.02 | 0.10 | 0.01 | 0.47 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 47.985 | 47.981 | 48.000 | 41.068 | 41.058 | 37.472 | 0.01 | 0.05 | 0.01 | 2.99 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1055.680 | 1055.610 | 1034.504 | 1488.796 | 1488.776 | 1421.223 | 0.01 | 0.00 | 0.68 | 1.58 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 270.038 | 270.088 | 282.736 | 186.811 | 186.598 | 181.221 | 0.04 | 0.23 | 1.49 | 0.99 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1585.693 | 1585.686 | 1572.889 | 1517.070 | 1517.025 | 1445.869 | 0.00 | 0.01 | 0.27 | 1.64 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 191.332 | 191.302 | 190.023 | 170.829 | 170.735 | 161.306 | 0.03 | 0.11 | 0.22 | 1.95 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 418.792 | 418.776 | 412.082 | 546.784 | 546.718 | 520.820 | 0.01 | 0.02 | 0.54 | 1.66 |
| skew_np | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 12.257 | 12.257 | 13.996 | 8.965 | 8.962 | 8.802 | 0.00 | 0.02 | 1.45 | 0.13 |
| skew_np | luprox_inv_1 | A->Y fall | - | 5 | 85 | 380.398 | 380.321 | 374.925 | 502.019 | 501.932 | 490.857 | 0.04 | 0.03 | 0.48 | 0.75 |
| skew_np | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 177.070 | 177.074 | 180.999 | 176.538 | 176.406 | 163.404 | 0.00 | 0.15 | 0.72 | 2.65 |
| skew_np | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 962.861 | 962.883 | 958.293 | 688.274 | 688.124 | 678.282 | 0.00 | 0.04 | 0.16 | 0.48 |
| skew_np | luprox_inv_1 | A->Y fall | - | 150 | 8 | 101.276 | 101.320 | 102.409 | 69.016 | 68.947 | 67.528 | 0.09 | 0.20 | 0.35 | 0.70 |
| skew_np | luprox_inv_1 | A->Y fall | - | 50 | 30 | 159.091 | 159.100 | 158.527 | 181.074 | 180.996 | 177.069 | 0.01 | 0.09 | 0.12 | 0.74 |
| skew_np | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 11.848 | 11.848 | 13.520 | 12.082 | 12.084 | 11.997 | 0.00 | 0.01 | 1.39 | 0.07 |
| skew_np | luprox_inv_1 | A->Y rise | - | 5 | 85 | 411.036 | 410.959 | 417.374 | 640.757 | 640.737 | 625.556 | 0.04 | 0.01 | 0.51 | 0.81 |
| skew_np | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | -59.457 | -59.468 | -52.231 | 179.662 | 179.383 | 167.774 | 0.03 | 0.31 | 4.62 | 2.31 |
| skew_np | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 827.041 | 827.042 | 856.028 | 911.838 | 911.754 | 885.625 | 0.00 | 0.02 | 1.13 | 0.98 |
| skew_np | luprox_inv_1 | A->Y rise | - | 150 | 8 | 87.891 | 87.906 | 92.348 | 93.865 | 93.789 | 90.650 | 0.03 | 0.16 | 1.60 | 1.15 |
| skew_np | luprox_inv_1 | A->Y rise | - | 50 | 30 | 165.034 | 165.032 | 169.321 | 231.647 | 231.579 | 226.215 | 0.00 | 0.06 | 0.84 | 0.79 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 24.565 | 24.565 | 27.692 | 22.776 | 22.766 | 22.730 | 0.00 | 0.05 | 2.61 | 0.03 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 666.349 | 666.289 | 666.220 | 883.750 | 883.698 | 884.208 | 0.02 | 0.01 | 0.00 | 0.02 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 248.437 | 248.445 | 257.896 | 202.498 | 202.296 | 190.227 | 0.01 | 0.20 | 1.22 | 2.11 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1232.087 | 1232.095 | 1240.960 | 980.548 | 980.478 | 979.585 | 0.00 | 0.01 | 0.24 | 0.03 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 133.907 | 133.934 | 137.204 | 105.771 | 105.679 | 105.300 | 0.04 | 0.18 | 0.79 | 0.12 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 264.760 | 264.754 | 267.416 | 323.500 | 323.377 | 323.560 | 0.00 | 0.08 | 0.33 | 0.02 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 14.545 | 14.544 | 16.311 | 15.982 | 15.981 | 15.780 | 0.00 | 0.00 | 1.47 | 0.17 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 413.569 | 413.490 | 419.823 | 644.532 | 644.530 | 629.259 | 0.04 | 0.00 | 0.50 | 0.81 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | -75.687 | -75.694 | -67.587 | 208.041 | 207.706 | 195.819 | 0.02 | 0.32 | 4.00 | 2.02 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 824.508 | 824.507 | 854.254 | 920.550 | 920.464 | 893.324 | 0.00 | 0.02 | 1.16 | 1.01 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 90.970 | 90.985 | 95.526 | 96.508 | 96.419 | 93.099 | 0.03 | 0.18 | 1.58 | 1.19 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 168.035 | 168.023 | 172.194 | 235.455 | 235.402 | 229.955 | 0.01 | 0.05 | 0.81 | 0.79 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 33.527 | 33.520 | 34.598 | 22.826 | 22.819 | 22.742 | 0.03 | 0.04 | 0.90 | 0.06 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 675.305 | 675.237 | 672.840 | 883.748 | 883.698 | 884.208 | 0.02 | 0.01 | 0.12 | 0.02 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 233.940 | 233.987 | 241.012 | 188.580 | 188.384 | 173.462 | 0.04 | 0.21 | 0.97 | 2.87 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1155.405 | 1155.400 | 1156.017 | 948.054 | 947.953 | 946.263 | 0.00 | 0.02 | 0.02 | 0.06 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 138.032 | 138.026 | 138.363 | 102.625 | 102.556 | 102.716 | 0.01 | 0.13 | 0.08 | 0.05 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 274.649 | 274.633 | 274.401 | 323.515 | 323.377 | 323.560 | 0.01 | 0.09 | 0.03 | 0.02 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 21.026 | 21.024 | 22.529 | 23.701 | 23.694 | 22.248 | 0.01 | 0.04 | 1.25 | 1.20 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 422.143 | 422.064 | 427.066 | 652.339 | 652.321 | 635.735 | 0.04 | 0.01 | 0.39 | 0.87 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | -9.180 | -9.149 | -4.827 | 194.278 | 193.949 | 183.698 | 0.16 | 0.34 | 3.60 | 1.86 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 837.660 | 837.659 | 865.345 | 922.966 | 922.869 | 895.181 | 0.00 | 0.02 | 1.07 | 1.03 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 100.768 | 100.782 | 103.945 | 100.086 | 100.007 | 96.054 | 0.03 | 0.16 | 1.01 | 1.37 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 175.826 | 175.813 | 178.815 | 242.914 | 242.903 | 236.204 | 0.01 | 0.01 | 0.56 | 0.95 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 14.759 | 14.756 | 16.526 | 11.861 | 11.861 | 11.638 | 0.01 | 0.00 | 1.47 | 0.19 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 382.908 | 382.808 | 377.292 | 504.831 | 504.759 | 493.641 | 0.05 | 0.03 | 0.49 | 0.75 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 160.140 | 160.164 | 168.144 | 181.348 | 181.208 | 172.136 | 0.03 | 0.15 | 1.58 | 1.76 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 964.997 | 965.016 | 959.990 | 690.591 | 690.442 | 680.891 | 0.00 | 0.04 | 0.17 | 0.47 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 104.936 | 104.978 | 105.848 | 70.104 | 70.026 | 68.709 | 0.08 | 0.22 | 0.27 | 0.64 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 162.413 | 162.419 | 161.541 | 183.881 | 183.826 | 179.855 | 0.01 | 0.06 | 0.18 | 0.74 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 28.438 | 28.436 | 29.778 | 39.321 | 39.305 | 37.086 | 0.01 | 0.08 | 1.12 | 1.85 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 879.066 | 879.028 | 852.314 | 1326.926 | 1326.904 | 1256.434 | 0.01 | 0.00 | 1.04 | 1.87 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 32.323 | 32.328 | 29.372 | 194.392 | 194.097 | 187.199 | 0.03 | 0.30 | 2.46 | 1.23 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1266.979 | 1266.967 | 1254.268 | 1451.528 | 1451.481 | 1381.681 | 0.00 | 0.01 | 0.34 | 1.68 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 139.331 | 139.321 | 139.540 | 163.281 | 163.191 | 154.665 | 0.01 | 0.11 | 0.05 | 1.84 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 335.582 | 335.548 | 328.353 | 489.163 | 489.108 | 463.098 | 0.02 | 0.02 | 0.73 | 1.87 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 21.311 | 21.309 | 23.593 | 22.380 | 22.367 | 21.033 | 0.01 | 0.07 | 1.90 | 1.11 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 393.543 | 393.469 | 387.179 | 515.448 | 515.356 | 503.641 | 0.04 | 0.04 | 0.54 | 0.78 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 232.246 | 232.305 | 238.589 | 197.042 | 196.906 | 188.057 | 0.05 | 0.14 | 0.88 | 1.57 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 978.117 | 978.137 | 972.634 | 697.003 | 696.884 | 686.797 | 0.00 | 0.03 | 0.19 | 0.49 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 114.689 | 114.732 | 115.469 | 77.347 | 77.264 | 75.272 | 0.08 | 0.22 | 0.21 | 0.88 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 171.323 | 171.327 | 170.027 | 194.306 | 194.197 | 189.581 | 0.01 | 0.11 | 0.25 | 0.81 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 41.229 | 41.223 | 42.890 | 39.643 | 39.656 | 37.392 | 0.03 | 0.06 | 1.30 | 1.89 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 891.777 | 891.709 | 864.882 | 1326.924 | 1326.904 | 1256.434 | 0.02 | 0.00 | 1.03 | 1.87 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 25.794 | 25.833 | 22.882 | 206.688 | 206.351 | 203.975 | 0.20 | 0.33 | 2.46 | 0.39 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1181.945 | 1181.925 | 1162.515 | 1414.271 | 1414.235 | 1346.641 | 0.00 | 0.01 | 0.56 | 1.67 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 146.737 | 146.697 | 146.445 | 160.204 | 160.110 | 152.010 | 0.05 | 0.12 | 0.06 | 1.78 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 350.329 | 350.296 | 342.629 | 489.149 | 489.108 | 463.099 | 0.02 | 0.02 | 0.75 | 1.87 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 9.671 | 9.672 | 10.881 | 6.269 | 6.268 | 6.215 | 0.00 | 0.01 | 1.01 | 0.04 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 5 | 85 | 263.822 | 263.740 | 270.257 | 335.241 | 335.127 | 340.255 | 0.06 | 0.07 | 0.80 | 0.50 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | -101.719 | -101.626 | -103.534 | 126.325 | 126.190 | 126.037 | 0.18 | 0.21 | 0.61 | 0.04 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 740.823 | 740.867 | 743.507 | 584.907 | 584.741 | 589.174 | 0.01 | 0.06 | 0.12 | 0.25 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 150 | 8 | 79.536 | 79.599 | 81.063 | 57.588 | 57.494 | 57.479 | 0.16 | 0.33 | 0.60 | 0.01 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 50 | 30 | 115.849 | 115.861 | 118.831 | 121.079 | 121.019 | 122.824 | 0.02 | 0.10 | 0.83 | 0.49 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 28.827 | 28.825 | 30.538 | 22.951 | 22.944 | 22.396 | 0.01 | 0.03 | 1.43 | 0.46 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 5 | 85 | 982.734 | 982.621 | 957.915 | 1306.698 | 1306.669 | 1261.195 | 0.02 | 0.00 | 0.86 | 1.20 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 517.260 | 517.323 | 521.979 | 175.019 | 174.915 | 164.901 | 0.02 | 0.12 | 0.30 | 2.02 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1827.601 | 1827.644 | 1792.857 | 1307.133 | 1307.090 | 1262.349 | 0.00 | 0.01 | 0.65 | 1.18 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 150 | 8 | 193.405 | 193.492 | 191.806 | 137.028 | 136.952 | 132.382 | 0.09 | 0.11 | 0.29 | 1.15 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 50 | 30 | 387.635 | 387.642 | 380.564 | 471.253 | 471.169 | 454.908 | 0.00 | 0.04 | 0.62 | 1.19 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 17.607 | 17.607 | 19.198 | 15.311 | 15.311 | 15.095 | 0.00 | 0.00 | 1.33 | 0.18 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 438.855 | 438.797 | 443.631 | 569.294 | 569.213 | 575.010 | 0.03 | 0.03 | 0.36 | 0.34 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | -52.509 | -52.420 | -53.708 | 150.460 | 150.316 | 151.108 | 0.34 | 0.19 | 0.80 | 0.17 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 934.988 | 935.020 | 943.417 | 755.567 | 755.414 | 761.141 | 0.01 | 0.04 | 0.30 | 0.25 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 103.674 | 103.724 | 106.042 | 78.594 | 78.505 | 78.542 | 0.10 | 0.23 | 0.73 | 0.02 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 180.319 | 180.320 | 183.364 | 208.864 | 208.737 | 210.651 | 0.00 | 0.12 | 0.55 | 0.30 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 36.227 | 36.224 | 37.721 | 30.808 | 30.797 | 29.798 | 0.02 | 0.06 | 1.25 | 0.83 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 990.205 | 990.066 | 964.799 | 1314.521 | 1314.486 | 1268.578 | 0.03 | 0.01 | 0.87 | 1.21 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 551.805 | 551.875 | 554.192 | 198.745 | 198.612 | 186.578 | 0.03 | 0.13 | 0.14 | 2.15 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1833.808 | 1833.849 | 1798.841 | 1314.847 | 1314.806 | 1269.561 | 0.00 | 0.01 | 0.65 | 1.19 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 199.735 | 199.821 | 197.913 | 144.824 | 144.771 | 139.766 | 0.09 | 0.07 | 0.32 | 1.19 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 395.975 | 395.982 | 388.261 | 479.080 | 478.986 | 462.290 | 0.00 | 0.04 | 0.66 | 1.20 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 24.219 | 24.215 | 24.501 | 15.364 | 15.366 | 15.118 | 0.02 | 0.01 | 0.24 | 0.21 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 445.465 | 445.403 | 448.820 | 569.302 | 569.212 | 575.011 | 0.03 | 0.03 | 0.25 | 0.34 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | -14.682 | -14.622 | -21.078 | 144.733 | 144.611 | 142.675 | 0.30 | 0.17 | 5.38 | 0.45 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 831.826 | 831.842 | 833.665 | 692.146 | 691.995 | 697.407 | 0.00 | 0.04 | 0.07 | 0.26 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 102.377 | 102.397 | 102.407 | 72.261 | 72.205 | 72.715 | 0.04 | 0.15 | 0.00 | 0.23 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 186.175 | 186.164 | 187.281 | 208.859 | 208.737 | 210.651 | 0.01 | 0.12 | 0.20 | 0.30 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 59.867 | 59.875 | 58.537 | 49.894 | 49.861 | 45.968 | 0.02 | 0.13 | 0.76 | 2.82 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 1014.387 | 1014.270 | 984.285 | 1336.025 | 1335.997 | 1286.572 | 0.02 | 0.00 | 1.02 | 1.28 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 677.696 | 677.800 | 660.627 | 214.823 | 214.676 | 200.094 | 0.03 | 0.14 | 0.87 | 2.43 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1860.495 | 1860.537 | 1820.988 | 1336.102 | 1336.064 | 1287.134 | 0.00 | 0.01 | 0.72 | 1.27 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 225.341 | 225.435 | 219.474 | 164.882 | 164.787 | 156.618 | 0.08 | 0.12 | 0.91 | 1.74 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 419.117 | 419.132 | 407.087 | 499.856 | 499.762 | 479.736 | 0.01 | 0.04 | 0.99 | 1.39 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 11.180 | 11.178 | 12.459 | 8.134 | 8.139 | 8.094 | 0.01 | 0.02 | 1.07 | 0.04 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 265.290 | 265.201 | 271.746 | 337.140 | 337.010 | 342.134 | 0.07 | 0.08 | 0.80 | 0.50 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | -78.477 | -78.382 | -80.103 | 140.272 | 140.125 | 139.526 | 0.24 | 0.21 | 0.72 | 0.14 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 744.218 | 744.259 | 746.824 | 585.348 | 585.182 | 589.684 | 0.01 | 0.06 | 0.11 | 0.25 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 82.644 | 82.706 | 84.080 | 58.290 | 58.206 | 58.274 | 0.15 | 0.29 | 0.54 | 0.04 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 117.788 | 117.801 | 120.717 | 122.952 | 122.902 | 124.703 | 0.02 | 0.08 | 0.81 | 0.48 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 71.594 | 71.597 | 74.929 | 68.055 | 67.998 | 66.135 | 0.01 | 0.17 | 1.48 | 0.94 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 2132.696 | 2132.639 | 2072.820 | 2729.969 | 2729.953 | 2643.161 | 0.01 | 0.00 | 0.96 | 1.09 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 609.156 | 609.213 | 614.921 | 229.615 | 229.491 | 219.941 | 0.02 | 0.11 | 0.31 | 1.45 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 2896.768 | 2896.804 | 2835.793 | 2729.970 | 2729.953 | 2643.160 | 0.00 | 0.00 | 0.72 | 1.09 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 320.210 | 320.282 | 318.097 | 305.442 | 305.275 | 295.666 | 0.04 | 0.11 | 0.23 | 1.08 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 811.743 | 811.758 | 795.002 | 998.350 | 998.301 | 966.567 | 0.00 | 0.01 | 0.70 | 1.09 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 13.012 | 13.015 | 14.548 | 12.024 | 12.020 | 11.887 | 0.01 | 0.02 | 1.28 | 0.11 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 272.079 | 271.995 | 277.989 | 340.882 | 340.749 | 345.666 | 0.06 | 0.08 | 0.72 | 0.47 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | -1.537 | -1.441 | -7.256 | 128.107 | 127.974 | 128.185 | 0.48 | 0.21 | 4.85 | 0.05 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 754.493 | 754.532 | 756.205 | 585.141 | 584.972 | 589.705 | 0.01 | 0.06 | 0.07 | 0.27 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 89.764 | 89.826 | 90.798 | 59.427 | 59.332 | 59.445 | 0.14 | 0.32 | 0.36 | 0.06 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 123.106 | 123.117 | 125.701 | 126.865 | 126.802 | 128.358 | 0.02 | 0.10 | 0.69 | 0.40 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 98.878 | 98.881 | 99.593 | 68.136 | 68.116 | 66.189 | 0.01 | 0.06 | 0.24 | 0.97 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 2159.866 | 2159.772 | 2096.374 | 2729.968 | 2729.953 | 2643.161 | 0.01 | 0.00 | 1.01 | 1.09 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 674.587 | 674.664 | 668.626 | 173.483 | 173.371 | 164.029 | 0.02 | 0.13 | 0.30 | 1.90 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 2881.645 | 2881.660 | 2810.491 | 2729.967 | 2729.953 | 2643.161 | 0.00 | 0.00 | 0.84 | 1.09 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 356.331 | 356.352 | 349.223 | 305.369 | 305.279 | 295.667 | 0.01 | 0.06 | 0.68 | 1.08 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 843.987 | 844.006 | 822.505 | 998.337 | 998.305 | 966.567 | 0.00 | 0.01 | 0.87 | 1.09 |
