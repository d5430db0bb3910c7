# Playback at the signoff corners

Written by `luprox playback --all-corners --models build/model --reference-step 1 --workers 8`.

The model files were written by `luprox fit at commit 3e7516b: luprox fit --device all --workers 8 --report reports/fit.md`.

Every arc, side state and input edge of the cells runs at each corner's temperature in the luprox solver on the BSIM4 model, in ngspice on the corner's luprox card, and in ngspice on the kit with the corner's threshold lines. The input is a straight ramp whose 20% to 80% time is the entry's transition. Delay is taken at 50% of the supply and slew from 20% to 80%. The solver runs at its own maximum step of 10 ps.

Both ngspice runs halve their maximum step case by case until a halving moves delay and slew by less than a tenth of the solver's bound. The first step is 1 ps for an entry whose bound is the 0.2 ps floor. An entry whose solver bound is 2 or 4 times the floor starts at 2 or 4 times that step, because ngspice's step error grows with the step. The card references settled with 7 at 0.25 ps, 293 at 0.5 ps, 113 at 1 ps, 379 at 2 ps, and the kit references with 7 at 0.25 ps, 293 at 0.5 ps, 112 at 1 ps, 380 at 2 ps.

The model files were written by:

- sky130_fd_pr__nfet_01v8: luprox fit at commit 3e7516b: luprox fit --device all --workers 8 --report reports/fit.md
- sky130_fd_pr__pfet_01v8: luprox fit at commit 3e7516b: luprox fit --device all --workers 8 --report reports/fit.md

The solver error is the solver against ngspice on the card, in shares of 0.5% or 0.2 ps, whichever is larger. The model error is ngspice on the card against ngspice on the kit, in shares of 3% or 1.2 ps, whichever is larger. A share above 1 is a miss. A cell that the exclusions leave out at a corner is run and reported, and its misses do not fail the run.

| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst model entry | result |
|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | 0.30 | 0.33 | slew at 1500 ps, 0.5 fF | 1.11 | 1.10 | delay at 5 ps, 0.5 fF | model miss, left out |
| nominal | luprox_inv_1 | A->Y rise | 0.05 | 0.19 | slew at 150 ps, 8 fF | 1.57 | 1.98 | slew at 50 ps, 30 fF | model miss, left out |
| nominal | luprox_mux2_1 | A0->Y rise | 0.05 | 0.23 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 1.66 | 1.94 | slew at 5 ps, 85 fF (A1=0 S=0) | model miss, left out |
| nominal | luprox_mux2_1 | A0->Y fall | 0.07 | 0.50 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 1.73 | 0.68 | delay at 5 ps, 0.5 fF (A1=0 S=0) | model miss, left out |
| nominal | luprox_mux2_1 | A1->Y rise | 0.05 | 0.28 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 1.66 | 1.94 | slew at 5 ps, 85 fF (A0=0 S=1) | model miss, left out |
| nominal | luprox_mux2_1 | A1->Y fall | 0.08 | 0.50 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 1.84 | 0.61 | delay at 5 ps, 0.5 fF (A0=0 S=1) | model miss, left out |
| nominal | luprox_mux2_1 | S->Y rise | 0.08 | 0.32 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.56 | 1.95 | slew at 1500 ps, 85 fF (A0=1 A1=0) | model miss, left out |
| nominal | luprox_mux2_1 | S->Y fall | 0.14 | 0.43 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.40 | 2.95 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | model miss, left out |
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
| kit_point | luprox_mux2_1 | A0->Y rise | 0.03 | 0.25 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 0.44 | 0.93 | slew at 5 ps, 85 fF (A1=1 S=0) | left out |
| kit_point | luprox_mux2_1 | A0->Y fall | 0.07 | 0.52 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 0.98 | 0.74 | delay at 1500 ps, 0.5 fF (A1=1 S=0) | left out |
| kit_point | luprox_mux2_1 | A1->Y rise | 0.04 | 0.28 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 0.45 | 0.93 | slew at 5 ps, 85 fF (A0=1 S=1) | left out |
| kit_point | luprox_mux2_1 | A1->Y fall | 0.08 | 0.55 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 0.93 | 0.69 | delay at 50 ps, 30 fF (A0=0 S=1) | left out |
| kit_point | luprox_mux2_1 | S->Y rise | 0.05 | 0.30 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 3.45 | 1.64 | delay at 5 ps, 0.5 fF (A0=1 A1=0) | model miss, left out |
| kit_point | luprox_mux2_1 | S->Y fall | 0.10 | 0.38 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.94 | 3.04 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | model miss, left out |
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
| slow_hot | luprox_mux2_1 | A0->Y rise | 0.04 | 0.30 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 3.42 | 3.33 | delay at 5 ps, 85 fF (A1=1 S=0) | model miss, left out |
| slow_hot | luprox_mux2_1 | A0->Y fall | 0.11 | 0.75 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 2.54 | 3.25 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | model miss, left out |
| slow_hot | luprox_mux2_1 | A1->Y rise | 0.04 | 0.36 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 3.42 | 3.31 | delay at 5 ps, 85 fF (A0=0 S=1) | model miss, left out |
| slow_hot | luprox_mux2_1 | A1->Y fall | 0.10 | 0.82 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 2.42 | 3.43 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | model miss, left out |
| slow_hot | luprox_mux2_1 | S->Y rise | 0.06 | 0.41 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 4.03 | 3.94 | delay at 5 ps, 0.5 fF (A0=1 A1=0) | model miss, left out |
| slow_hot | luprox_mux2_1 | S->Y fall | 0.12 | 0.47 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 3.47 | 4.51 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | model miss, left out |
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
| fast_cold | luprox_mux2_1 | A0->Y rise | 0.04 | 0.20 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 1.08 | 0.75 | delay at 1500 ps, 0.5 fF (A1=0 S=0) | model miss, left out |
| fast_cold | luprox_mux2_1 | A0->Y fall | 0.05 | 0.29 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 1.81 | 0.78 | delay at 1500 ps, 0.5 fF (A1=1 S=0) | model miss, left out |
| fast_cold | luprox_mux2_1 | A1->Y rise | 0.04 | 0.15 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 1.05 | 0.81 | delay at 1500 ps, 0.5 fF (A0=0 S=1) | model miss, left out |
| fast_cold | luprox_mux2_1 | A1->Y fall | 0.06 | 0.25 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 1.76 | 0.70 | delay at 1500 ps, 0.5 fF (A0=1 S=1) | model miss, left out |
| fast_cold | luprox_mux2_1 | S->Y rise | 0.07 | 0.21 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 3.58 | 1.32 | delay at 1500 ps, 0.5 fF (A0=1 A1=0) | model miss, left out |
| fast_cold | luprox_mux2_1 | S->Y fall | 0.12 | 0.39 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.89 | 3.53 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | model miss, left out |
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
| skew_np | luprox_mux2_1 | A0->Y rise | 0.04 | 0.47 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 0.66 | 0.78 | slew at 5 ps, 85 fF (A1=1 S=0) | left out |
| skew_np | luprox_mux2_1 | A0->Y fall | 0.06 | 0.56 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 0.73 | 0.64 | delay at 5 ps, 85 fF (A1=0 S=0) | left out |
| skew_np | luprox_mux2_1 | A1->Y rise | 0.04 | 0.50 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 0.67 | 0.78 | slew at 5 ps, 85 fF (A0=1 S=1) | left out |
| skew_np | luprox_mux2_1 | A1->Y fall | 0.05 | 0.46 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 0.74 | 0.64 | delay at 5 ps, 85 fF (A0=0 S=1) | left out |
| skew_np | luprox_mux2_1 | S->Y rise | 0.10 | 0.36 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 6.02 | 1.12 | delay at 1500 ps, 0.5 fF (A0=1 A1=0) | model miss, left out |
| skew_np | luprox_mux2_1 | S->Y fall | 0.07 | 0.34 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.92 | 2.32 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | model miss, left out |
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
| skew_pn | luprox_mux2_1 | A0->Y rise | 0.08 | 0.40 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 2.25 | 1.17 | delay at 1500 ps, 0.5 fF (A1=1 S=0) | model miss, left out |
| skew_pn | luprox_mux2_1 | A0->Y fall | 0.11 | 0.43 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 1.17 | 1.61 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | model miss, left out |
| skew_pn | luprox_mux2_1 | A1->Y rise | 0.08 | 0.38 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 2.23 | 1.17 | delay at 1500 ps, 0.5 fF (A0=1 S=1) | model miss, left out |
| skew_pn | luprox_mux2_1 | A1->Y fall | 0.11 | 0.37 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 1.32 | 0.81 | delay at 5 ps, 0.5 fF (A0=1 S=1) | model miss, left out |
| skew_pn | luprox_mux2_1 | S->Y rise | 0.12 | 0.36 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.99 | 1.31 | delay at 1500 ps, 0.5 fF (A0=0 A1=1) | model miss, left out |
| skew_pn | luprox_mux2_1 | S->Y fall | 0.14 | 0.57 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 2.08 | 3.24 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | model miss, left out |
| skew_pn | luprox_nand2_1 | A->Y fall | 0.34 | 0.23 | delay at 1500 ps, 0.5 fF (B=1) | 1.33 | 0.34 | delay at 5 ps, 0.5 fF (B=1) | model miss, left out |
| skew_pn | luprox_nand2_1 | A->Y rise | 0.09 | 0.13 | slew at 1500 ps, 0.5 fF (B=1) | 1.25 | 2.15 | slew at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| skew_pn | luprox_nand2_1 | B->Y fall | 0.30 | 0.17 | delay at 1500 ps, 0.5 fF (A=1) | 5.38 | 0.45 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| skew_pn | luprox_nand2_1 | B->Y rise | 0.08 | 0.14 | slew at 1500 ps, 0.5 fF (A=1) | 1.02 | 2.82 | slew at 5 ps, 0.5 fF (A=1) | model miss, left out |
| skew_pn | luprox_nor2_1 | A->Y fall | 0.24 | 0.29 | slew at 150 ps, 8 fF (B=0) | 1.07 | 0.50 | delay at 5 ps, 0.5 fF (B=0) | model miss, left out |
| skew_pn | luprox_nor2_1 | A->Y rise | 0.04 | 0.17 | slew at 5 ps, 0.5 fF (B=0) | 1.48 | 1.45 | delay at 5 ps, 0.5 fF (B=0) | model miss, left out |
| skew_pn | luprox_nor2_1 | B->Y fall | 0.48 | 0.32 | delay at 1500 ps, 0.5 fF (A=0) | 4.85 | 0.47 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| skew_pn | luprox_nor2_1 | B->Y rise | 0.02 | 0.13 | slew at 1500 ps, 0.5 fF (A=0) | 1.01 | 1.90 | slew at 1500 ps, 0.5 fF (A=0) | model miss, left out |

96 arcs at 6 corners from 792 entries in each simulation. 0 judged arcs miss a bound, and 96 arcs are left out. The largest solver error is 0.82 (slow_hot luprox_mux2_1 A1->Y fall, slew at 1500 ps, 0.5 fF (A0=1 S=1)), and the largest model error is 6.02 (skew_np luprox_mux2_1 S->Y rise, delay at 1500 ps, 0.5 fF (A0=1 A1=0)). The run took 48.1 s on 8 workers.

Cells left out by the exclusions:

- luprox_inv_1 at fast_cold: delay A-Y/rise/between the table gives 96.16 ps at slew 495.2 ps (a straight ramp), load 1.001 fF; ngspice 107.6 ps (-10.7%, allowed 5.38 ps) from A=1; if the entries around it are right, the index needs more points; playback A->Y rise: model error 3.68 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF
- luprox_inv_1 at kit_point: delay A-Y/rise the table gives 186.9 ps at slew 434.1 ps (a straight ramp), load 9.113 fF; ngspice 196.8 ps (-5.0%, allowed 9.84 ps) from A=1; playback A->Y rise: model error 3.13 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF
- luprox_inv_1 at nominal: slew A-Y/rise/between the table gives 142.8 ps at slew 37.48 ps (a straight ramp), load 12.82 fF; ngspice 135.1 ps (+5.7%, allowed 6.75 ps) from A=1; if the entries around it are right, the index needs more points; playback A->Y rise: model error 1.98 of 3% or 1.2 ps, slew at 50 ps, 30 fF
- luprox_inv_1 at skew_np: delay A-Y/rise the table gives -10.75 ps at slew 913.5 ps (a straight ramp), load 0.7815 fF; ngspice -4.658 ps (+130.8%, allowed 2 ps) from A=1; playback A->Y rise: model error 4.62 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF
- luprox_inv_1 at skew_pn: playback A->Y rise: model error 2.02 of 3% or 1.2 ps, slew at 1500 ps, 0.5 fF
- luprox_inv_1 at slow_hot: delay A-Y/rise/between the table gives 592 ps at slew 68.1 ps (a straight ramp), load 69.69 fF; ngspice 667.9 ps (-11.4%, allowed 33.4 ps) from A=1; if the entries around it are right, the index needs more points; playback A->Y rise: model error 4.15 of 3% or 1.2 ps, delay at 5 ps, 0.5 fF
- luprox_mux2_1 at fast_cold: delay S-Y@!A0&A1|A0&!A1/rise the table gives 197.8 ps at slew 556.3 ps (a straight ramp), load 1.909 fF; ngspice 217.3 ps (-9.0%, allowed 10.9 ps) from A0=1 A1=0 S=1, the slowest side state; playback S->Y rise: model error 3.58 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (A0=1 A1=0)
- luprox_mux2_1 at kit_point: delay S-Y@!A0&A1|A0&!A1/rise the table gives 158.8 ps at slew 338.8 ps (a straight ramp), load 1.909 fF; ngspice 172.2 ps (-7.8%, allowed 8.61 ps) from A0=1 A1=0 S=1, the slowest side state; playback S->Y rise: model error 3.45 of 3% or 1.2 ps, delay at 5 ps, 0.5 fF (A0=1 A1=0)
- luprox_mux2_1 at nominal: slew A1-Y/rise the table gives 569.8 ps at slew 556.3 ps (a straight ramp), load 54.38 fF; ngspice 539.9 ps (+5.5%, allowed 27 ps) from A0=1 A1=0 S=1; playback S->Y fall: model error 2.95 of 3% or 1.2 ps, slew at 1500 ps, 0.5 fF (A0=0 A1=1)
- luprox_mux2_1 at skew_np: playback S->Y rise: model error 6.02 of 3% or 1.2 ps, delay at 1500 ps, 0.5 fF (A0=1 A1=0)
- luprox_mux2_1 at skew_pn: playback S->Y fall: model error 3.24 of 3% or 1.2 ps, slew at 1500 ps, 0.5 fF (A0=0 A1=1)
- luprox_mux2_1 at slow_hot: delay S-Y@!A0&A1|A0&!A1/rise/between the table gives 537.6 ps at slew 37.48 ps (a straight ramp), load 48.94 fF; ngspice 604.9 ps (-11.1%, allowed 30.2 ps) from A0=1 A1=0 S=1, the slowest side state; if the entries around it are right, the index needs more points; playback S->Y fall: model error 4.51 of 3% or 1.2 ps, slew at 1500 ps, 0.5 fF (A0=0 A1=1)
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
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 83.918 | 83.912 | 83.130 | 22.418 | 22.399 | 21.745 | 0.01 | 0.10 | 0.31 | 0.54 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 689.501 | 689.416 | 660.878 | 883.670 | 883.611 | 834.993 | 0.02 | 0.01 | 1.44 | 1.94 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 246.296 | 246.354 | 234.869 | 41.268 | 41.220 | 40.859 | 0.05 | 0.23 | 1.63 | 0.29 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 875.486 | 875.428 | 833.834 | 884.302 | 884.277 | 836.181 | 0.01 | 0.01 | 1.66 | 1.92 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 192.059 | 192.075 | 187.695 | 95.541 | 95.516 | 91.092 | 0.02 | 0.05 | 0.78 | 1.62 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 316.604 | 316.589 | 306.737 | 319.452 | 319.390 | 302.284 | 0.01 | 0.04 | 1.07 | 1.89 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 116.765 | 116.803 | 111.026 | 23.487 | 23.444 | 22.762 | 0.07 | 0.21 | 1.73 | 0.57 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 451.231 | 451.173 | 439.272 | 394.244 | 394.160 | 390.951 | 0.03 | 0.04 | 0.90 | 0.27 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 508.117 | 508.209 | 493.180 | 49.101 | 48.980 | 49.050 | 0.04 | 0.50 | 1.02 | 0.05 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 896.557 | 896.463 | 870.427 | 402.894 | 402.769 | 398.950 | 0.02 | 0.06 | 1.00 | 0.32 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 231.063 | 231.122 | 222.660 | 61.099 | 61.042 | 59.816 | 0.05 | 0.19 | 1.27 | 0.68 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 276.980 | 276.977 | 266.498 | 153.957 | 153.885 | 151.999 | 0.00 | 0.09 | 1.31 | 0.41 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 83.919 | 83.913 | 83.142 | 22.418 | 22.400 | 21.746 | 0.01 | 0.09 | 0.31 | 0.54 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 689.501 | 689.415 | 660.889 | 883.670 | 883.611 | 834.993 | 0.02 | 0.01 | 1.44 | 1.94 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 246.311 | 246.370 | 234.886 | 41.267 | 41.220 | 40.859 | 0.05 | 0.23 | 1.63 | 0.29 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 875.497 | 875.440 | 833.847 | 884.302 | 884.277 | 836.181 | 0.01 | 0.01 | 1.66 | 1.92 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 192.063 | 192.079 | 187.703 | 95.540 | 95.515 | 91.091 | 0.02 | 0.05 | 0.78 | 1.62 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 316.605 | 316.589 | 306.747 | 319.452 | 319.390 | 302.283 | 0.01 | 0.04 | 1.07 | 1.89 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 116.760 | 116.799 | 111.026 | 23.488 | 23.445 | 22.762 | 0.07 | 0.22 | 1.73 | 0.57 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 451.235 | 451.177 | 439.280 | 394.245 | 394.160 | 390.955 | 0.03 | 0.04 | 0.90 | 0.27 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 508.114 | 508.205 | 493.178 | 49.102 | 48.981 | 49.051 | 0.04 | 0.50 | 1.02 | 0.05 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 896.566 | 896.472 | 870.436 | 402.899 | 402.773 | 398.958 | 0.02 | 0.06 | 1.00 | 0.32 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 231.063 | 231.122 | 222.659 | 61.102 | 61.046 | 59.816 | 0.05 | 0.18 | 1.27 | 0.68 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 276.983 | 276.980 | 266.500 | 153.963 | 153.890 | 152.005 | 0.00 | 0.09 | 1.31 | 0.41 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 81.531 | 81.525 | 80.761 | 22.395 | 22.374 | 21.640 | 0.01 | 0.10 | 0.32 | 0.61 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 686.923 | 686.839 | 658.204 | 883.670 | 883.611 | 834.995 | 0.02 | 0.01 | 1.45 | 1.94 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 246.040 | 246.101 | 234.772 | 41.618 | 41.560 | 41.152 | 0.05 | 0.28 | 1.61 | 0.33 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 875.327 | 875.274 | 833.738 | 884.299 | 884.276 | 836.179 | 0.01 | 0.01 | 1.66 | 1.92 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 190.574 | 190.589 | 186.288 | 95.421 | 95.378 | 90.886 | 0.02 | 0.09 | 0.77 | 1.65 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 314.132 | 314.106 | 304.213 | 319.463 | 319.365 | 302.250 | 0.02 | 0.06 | 1.08 | 1.89 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 119.933 | 119.982 | 113.718 | 22.938 | 22.895 | 22.425 | 0.08 | 0.22 | 1.84 | 0.39 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 453.877 | 453.817 | 441.725 | 394.284 | 394.194 | 390.990 | 0.03 | 0.05 | 0.91 | 0.27 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 510.433 | 510.529 | 494.788 | 48.293 | 48.172 | 48.268 | 0.04 | 0.50 | 1.06 | 0.07 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 897.284 | 897.187 | 871.000 | 402.928 | 402.771 | 398.976 | 0.02 | 0.08 | 1.00 | 0.32 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 233.455 | 233.514 | 224.674 | 60.835 | 60.783 | 59.689 | 0.05 | 0.17 | 1.31 | 0.61 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 279.565 | 279.561 | 268.874 | 153.946 | 153.864 | 152.038 | 0.00 | 0.11 | 1.32 | 0.40 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 81.534 | 81.528 | 80.766 | 22.395 | 22.374 | 21.640 | 0.01 | 0.10 | 0.31 | 0.61 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 686.926 | 686.842 | 658.208 | 883.670 | 883.611 | 834.996 | 0.02 | 0.01 | 1.45 | 1.94 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 246.054 | 246.115 | 234.786 | 41.617 | 41.559 | 41.151 | 0.05 | 0.28 | 1.61 | 0.33 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 875.338 | 875.285 | 833.750 | 884.299 | 884.276 | 836.179 | 0.01 | 0.01 | 1.66 | 1.92 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 190.577 | 190.592 | 186.294 | 95.420 | 95.378 | 90.885 | 0.02 | 0.09 | 0.77 | 1.65 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 314.134 | 314.109 | 304.217 | 319.464 | 319.365 | 302.250 | 0.02 | 0.06 | 1.08 | 1.89 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 119.933 | 119.982 | 113.718 | 22.940 | 22.896 | 22.426 | 0.08 | 0.22 | 1.84 | 0.39 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 453.885 | 453.825 | 441.734 | 394.284 | 394.195 | 390.994 | 0.03 | 0.05 | 0.91 | 0.27 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 510.428 | 510.525 | 494.786 | 48.295 | 48.174 | 48.269 | 0.04 | 0.50 | 1.06 | 0.07 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 897.293 | 897.196 | 871.009 | 402.932 | 402.776 | 398.984 | 0.02 | 0.08 | 1.00 | 0.32 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 233.457 | 233.516 | 224.674 | 60.838 | 60.787 | 59.690 | 0.05 | 0.17 | 1.31 | 0.61 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 279.571 | 279.568 | 268.878 | 153.952 | 153.869 | 152.044 | 0.00 | 0.11 | 1.33 | 0.40 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 61.732 | 61.729 | 64.169 | 22.193 | 22.183 | 21.525 | 0.01 | 0.05 | 1.27 | 0.55 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 667.066 | 666.984 | 641.652 | 883.652 | 883.629 | 834.996 | 0.02 | 0.01 | 1.32 | 1.94 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 158.340 | 158.404 | 157.298 | 43.992 | 43.922 | 46.434 | 0.08 | 0.32 | 0.23 | 1.80 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 788.372 | 788.315 | 759.238 | 885.833 | 885.811 | 837.891 | 0.01 | 0.01 | 1.28 | 1.91 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 165.718 | 165.717 | 165.463 | 95.865 | 95.819 | 91.438 | 0.00 | 0.10 | 0.05 | 1.60 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 293.307 | 293.279 | 286.569 | 319.449 | 319.367 | 302.248 | 0.02 | 0.05 | 0.78 | 1.89 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 95.446 | 95.488 | 93.624 | 20.759 | 20.725 | 20.891 | 0.09 | 0.17 | 0.66 | 0.14 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 427.212 | 427.102 | 420.363 | 394.130 | 394.072 | 390.910 | 0.05 | 0.03 | 0.53 | 0.27 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 433.552 | 433.594 | 423.445 | 39.577 | 39.491 | 43.320 | 0.02 | 0.43 | 0.80 | 2.95 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 811.990 | 811.899 | 797.421 | 401.781 | 401.665 | 399.233 | 0.02 | 0.06 | 0.61 | 0.20 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 198.617 | 198.626 | 194.959 | 59.455 | 59.404 | 58.701 | 0.01 | 0.17 | 0.63 | 0.40 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 248.883 | 248.851 | 243.309 | 153.456 | 153.374 | 151.679 | 0.03 | 0.11 | 0.76 | 0.37 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 88.989 | 89.051 | 92.965 | 22.422 | 22.384 | 22.225 | 0.14 | 0.19 | 1.40 | 0.13 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 422.288 | 422.188 | 420.541 | 394.251 | 394.177 | 390.992 | 0.05 | 0.04 | 0.13 | 0.27 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 175.580 | 175.633 | 179.582 | 20.461 | 20.425 | 20.811 | 0.06 | 0.18 | 0.73 | 0.32 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 507.635 | 507.585 | 506.860 | 394.087 | 394.003 | 390.452 | 0.02 | 0.04 | 0.05 | 0.30 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 186.403 | 186.454 | 186.268 | 59.685 | 59.637 | 58.889 | 0.05 | 0.16 | 0.03 | 0.42 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 246.527 | 246.539 | 245.007 | 153.873 | 153.789 | 152.016 | 0.01 | 0.11 | 0.21 | 0.39 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 93.512 | 93.503 | 98.106 | 22.570 | 22.549 | 21.949 | 0.02 | 0.10 | 1.56 | 0.50 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 699.130 | 699.040 | 675.804 | 883.669 | 883.625 | 834.995 | 0.03 | 0.01 | 1.15 | 1.94 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 409.410 | 409.477 | 417.259 | 23.635 | 23.599 | 23.413 | 0.03 | 0.18 | 0.62 | 0.16 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 1015.961 | 1015.996 | 996.192 | 883.319 | 883.282 | 834.468 | 0.01 | 0.01 | 0.66 | 1.95 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 215.468 | 215.458 | 217.781 | 95.505 | 95.473 | 91.048 | 0.01 | 0.07 | 0.36 | 1.62 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 328.727 | 328.697 | 323.909 | 319.489 | 319.395 | 302.290 | 0.02 | 0.06 | 0.49 | 1.89 |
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
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 66.461 | 66.454 | 67.314 | 19.488 | 19.472 | 18.851 | 0.02 | 0.08 | 0.43 | 0.52 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 534.123 | 534.045 | 539.512 | 723.173 | 723.144 | 703.606 | 0.03 | 0.01 | 0.34 | 0.93 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 224.334 | 224.372 | 223.532 | 41.482 | 41.429 | 41.707 | 0.03 | 0.25 | 0.13 | 0.22 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 723.732 | 723.676 | 723.968 | 724.414 | 724.385 | 705.123 | 0.02 | 0.01 | 0.01 | 0.91 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 160.816 | 160.834 | 160.777 | 78.854 | 78.832 | 76.942 | 0.02 | 0.06 | 0.01 | 0.82 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 250.027 | 250.009 | 252.725 | 261.388 | 261.316 | 254.524 | 0.01 | 0.06 | 0.36 | 0.89 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 90.435 | 90.467 | 88.660 | 20.205 | 20.180 | 19.610 | 0.07 | 0.12 | 0.68 | 0.48 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 398.080 | 398.034 | 388.812 | 371.567 | 371.480 | 366.745 | 0.02 | 0.05 | 0.79 | 0.43 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 327.615 | 327.649 | 337.565 | 47.481 | 47.357 | 46.362 | 0.02 | 0.52 | 0.98 | 0.72 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 697.485 | 697.369 | 690.163 | 382.137 | 381.957 | 375.516 | 0.03 | 0.09 | 0.35 | 0.57 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 188.572 | 188.579 | 185.535 | 55.315 | 55.272 | 54.064 | 0.01 | 0.16 | 0.55 | 0.74 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 233.468 | 233.458 | 227.349 | 142.594 | 142.516 | 140.337 | 0.01 | 0.11 | 0.90 | 0.52 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 66.466 | 66.459 | 67.350 | 19.490 | 19.474 | 18.854 | 0.02 | 0.08 | 0.44 | 0.52 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 534.127 | 534.049 | 539.549 | 723.173 | 723.143 | 703.605 | 0.03 | 0.01 | 0.34 | 0.93 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 224.357 | 224.395 | 223.587 | 41.481 | 41.429 | 41.706 | 0.03 | 0.25 | 0.12 | 0.22 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 723.752 | 723.696 | 724.022 | 724.413 | 724.384 | 705.122 | 0.02 | 0.01 | 0.02 | 0.91 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 160.826 | 160.843 | 160.813 | 78.854 | 78.831 | 76.941 | 0.02 | 0.06 | 0.01 | 0.82 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 250.032 | 250.014 | 252.759 | 261.387 | 261.315 | 254.524 | 0.01 | 0.06 | 0.36 | 0.89 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 90.435 | 90.467 | 88.667 | 20.206 | 20.181 | 19.611 | 0.07 | 0.12 | 0.68 | 0.48 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 398.094 | 398.048 | 388.850 | 371.571 | 371.484 | 366.759 | 0.02 | 0.05 | 0.79 | 0.43 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 327.624 | 327.658 | 337.594 | 47.482 | 47.358 | 46.363 | 0.02 | 0.52 | 0.98 | 0.71 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 697.510 | 697.395 | 690.226 | 382.148 | 381.968 | 375.547 | 0.03 | 0.09 | 0.35 | 0.57 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 188.578 | 188.584 | 185.547 | 55.318 | 55.275 | 54.069 | 0.01 | 0.16 | 0.55 | 0.74 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 233.479 | 233.468 | 227.373 | 142.603 | 142.524 | 140.358 | 0.01 | 0.11 | 0.89 | 0.51 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 64.779 | 64.770 | 65.651 | 19.489 | 19.475 | 18.766 | 0.03 | 0.07 | 0.45 | 0.59 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 532.359 | 532.273 | 537.661 | 723.152 | 723.143 | 703.606 | 0.03 | 0.00 | 0.33 | 0.93 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 223.750 | 223.791 | 223.127 | 41.828 | 41.769 | 41.993 | 0.04 | 0.28 | 0.10 | 0.18 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 723.448 | 723.390 | 723.750 | 724.391 | 724.382 | 705.120 | 0.02 | 0.00 | 0.02 | 0.91 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 159.849 | 159.864 | 159.905 | 78.809 | 78.772 | 76.817 | 0.02 | 0.09 | 0.01 | 0.85 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 248.326 | 248.304 | 251.012 | 261.349 | 261.294 | 254.498 | 0.02 | 0.04 | 0.36 | 0.89 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 92.722 | 92.757 | 90.509 | 19.820 | 19.789 | 19.366 | 0.08 | 0.16 | 0.83 | 0.35 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 400.064 | 400.012 | 390.535 | 371.581 | 371.499 | 366.765 | 0.03 | 0.04 | 0.81 | 0.43 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 329.075 | 329.114 | 338.491 | 46.816 | 46.687 | 45.800 | 0.02 | 0.55 | 0.92 | 0.65 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 698.001 | 697.886 | 690.529 | 382.133 | 381.953 | 375.531 | 0.03 | 0.09 | 0.36 | 0.57 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 190.051 | 190.057 | 186.692 | 55.143 | 55.101 | 53.984 | 0.01 | 0.15 | 0.60 | 0.69 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 235.363 | 235.352 | 228.977 | 142.567 | 142.513 | 140.366 | 0.01 | 0.08 | 0.93 | 0.51 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 64.786 | 64.777 | 65.672 | 19.490 | 19.475 | 18.769 | 0.03 | 0.07 | 0.45 | 0.59 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 532.366 | 532.280 | 537.684 | 723.152 | 723.143 | 703.606 | 0.03 | 0.00 | 0.34 | 0.93 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 223.773 | 223.813 | 223.178 | 41.827 | 41.768 | 41.992 | 0.04 | 0.28 | 0.09 | 0.18 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 723.467 | 723.410 | 723.801 | 724.391 | 724.381 | 705.119 | 0.02 | 0.00 | 0.02 | 0.91 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 159.858 | 159.874 | 159.935 | 78.808 | 78.772 | 76.818 | 0.02 | 0.09 | 0.01 | 0.85 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 248.333 | 248.312 | 251.036 | 261.350 | 261.294 | 254.498 | 0.02 | 0.04 | 0.36 | 0.89 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 92.725 | 92.760 | 90.521 | 19.822 | 19.790 | 19.368 | 0.08 | 0.16 | 0.82 | 0.35 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 400.081 | 400.029 | 390.578 | 371.585 | 371.503 | 366.778 | 0.03 | 0.04 | 0.81 | 0.43 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 329.084 | 329.122 | 338.521 | 46.818 | 46.688 | 45.801 | 0.02 | 0.55 | 0.93 | 0.65 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 698.027 | 697.911 | 690.594 | 382.143 | 381.964 | 375.562 | 0.03 | 0.09 | 0.35 | 0.57 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 190.058 | 190.064 | 186.708 | 55.147 | 55.105 | 53.989 | 0.01 | 0.15 | 0.60 | 0.69 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 235.376 | 235.365 | 229.007 | 142.576 | 142.522 | 140.388 | 0.01 | 0.08 | 0.93 | 0.51 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 46.879 | 46.874 | 51.094 | 19.048 | 19.040 | 18.571 | 0.03 | 0.04 | 2.75 | 0.39 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 514.366 | 514.288 | 523.122 | 723.152 | 723.143 | 703.606 | 0.03 | 0.00 | 0.56 | 0.93 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 142.827 | 142.863 | 152.724 | 44.145 | 44.080 | 46.355 | 0.05 | 0.30 | 2.15 | 1.64 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 646.813 | 646.742 | 659.953 | 726.616 | 726.587 | 707.141 | 0.02 | 0.01 | 0.67 | 0.92 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 135.307 | 135.309 | 139.995 | 79.381 | 79.337 | 77.571 | 0.00 | 0.11 | 1.12 | 0.76 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 229.469 | 229.457 | 235.446 | 261.361 | 261.290 | 254.495 | 0.01 | 0.05 | 0.85 | 0.89 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 73.762 | 73.787 | 73.308 | 18.207 | 18.188 | 18.196 | 0.07 | 0.10 | 0.22 | 0.01 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 379.588 | 379.495 | 372.513 | 371.523 | 371.435 | 366.732 | 0.05 | 0.05 | 0.62 | 0.43 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 283.607 | 283.659 | 286.709 | 38.276 | 38.200 | 42.031 | 0.04 | 0.38 | 0.35 | 3.04 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 639.316 | 639.208 | 632.521 | 379.320 | 379.178 | 374.768 | 0.03 | 0.07 | 0.35 | 0.39 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 162.631 | 162.634 | 161.399 | 54.280 | 54.233 | 53.552 | 0.00 | 0.17 | 0.26 | 0.42 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 211.289 | 211.254 | 207.139 | 142.219 | 142.163 | 140.120 | 0.03 | 0.08 | 0.66 | 0.49 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 71.344 | 71.378 | 75.795 | 19.456 | 19.431 | 19.223 | 0.10 | 0.13 | 1.94 | 0.17 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 378.302 | 378.208 | 375.572 | 371.556 | 371.496 | 366.778 | 0.05 | 0.03 | 0.23 | 0.43 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 170.286 | 170.323 | 179.211 | 18.922 | 18.883 | 19.211 | 0.04 | 0.20 | 1.65 | 0.27 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 481.835 | 481.757 | 483.196 | 376.054 | 375.953 | 369.422 | 0.03 | 0.05 | 0.10 | 0.59 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 158.492 | 158.527 | 159.334 | 53.774 | 53.737 | 52.869 | 0.04 | 0.14 | 0.17 | 0.55 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 214.451 | 214.447 | 213.001 | 142.518 | 142.460 | 140.362 | 0.00 | 0.08 | 0.23 | 0.50 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 67.039 | 67.032 | 74.780 | 19.645 | 19.634 | 19.108 | 0.02 | 0.06 | 3.45 | 0.44 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 534.717 | 534.629 | 546.985 | 723.150 | 723.136 | 703.606 | 0.03 | 0.00 | 0.75 | 0.93 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 246.638 | 246.676 | 271.935 | 22.564 | 22.534 | 22.229 | 0.03 | 0.15 | 3.10 | 0.25 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 716.468 | 716.474 | 746.226 | 722.955 | 722.928 | 703.255 | 0.00 | 0.01 | 1.33 | 0.93 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 162.009 | 161.995 | 172.552 | 78.540 | 78.533 | 76.714 | 0.02 | 0.02 | 2.04 | 0.79 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 251.221 | 251.197 | 261.112 | 261.343 | 261.318 | 254.528 | 0.02 | 0.02 | 1.27 | 0.89 |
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
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 123.839 | 123.842 | 128.483 | 28.099 | 28.070 | 31.523 | 0.00 | 0.15 | 1.20 | 2.88 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 799.774 | 799.675 | 891.124 | 977.328 | 977.279 | 1077.726 | 0.02 | 0.01 | 3.42 | 3.11 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 382.543 | 382.615 | 380.087 | 44.257 | 44.192 | 48.286 | 0.04 | 0.29 | 0.22 | 2.83 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 1084.002 | 1083.936 | 1165.476 | 978.346 | 978.331 | 1079.174 | 0.01 | 0.00 | 2.33 | 3.11 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 249.324 | 249.326 | 261.301 | 108.824 | 108.787 | 120.877 | 0.00 | 0.07 | 1.53 | 3.33 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 387.153 | 387.104 | 422.701 | 353.678 | 353.627 | 391.337 | 0.03 | 0.03 | 2.81 | 3.21 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 151.327 | 151.408 | 163.875 | 28.179 | 28.121 | 31.171 | 0.11 | 0.29 | 2.54 | 2.54 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 616.202 | 616.163 | 637.318 | 570.375 | 570.329 | 581.139 | 0.01 | 0.02 | 1.11 | 0.62 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 571.312 | 571.462 | 573.494 | 44.090 | 43.926 | 48.668 | 0.05 | 0.74 | 0.12 | 3.25 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 1075.414 | 1075.333 | 1086.892 | 576.754 | 576.695 | 588.258 | 0.02 | 0.02 | 0.35 | 0.66 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 282.489 | 282.572 | 294.189 | 83.166 | 83.098 | 86.557 | 0.06 | 0.16 | 1.32 | 1.33 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 362.736 | 362.722 | 378.080 | 219.443 | 219.314 | 224.388 | 0.01 | 0.12 | 1.35 | 0.75 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 123.838 | 123.841 | 128.518 | 28.104 | 28.069 | 31.521 | 0.00 | 0.18 | 1.21 | 2.88 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 799.759 | 799.660 | 891.144 | 977.327 | 977.279 | 1077.726 | 0.02 | 0.01 | 3.42 | 3.11 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 382.604 | 382.676 | 380.140 | 44.256 | 44.191 | 48.282 | 0.04 | 0.30 | 0.22 | 2.82 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 1084.042 | 1083.976 | 1165.508 | 978.346 | 978.331 | 1079.174 | 0.01 | 0.00 | 2.33 | 3.11 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 249.328 | 249.331 | 261.319 | 108.814 | 108.776 | 120.866 | 0.00 | 0.07 | 1.53 | 3.33 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 387.140 | 387.091 | 422.720 | 353.678 | 353.625 | 391.336 | 0.03 | 0.03 | 2.81 | 3.21 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 151.325 | 151.400 | 163.865 | 28.174 | 28.122 | 31.169 | 0.10 | 0.26 | 2.54 | 2.54 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 616.216 | 616.180 | 637.334 | 570.366 | 570.330 | 581.146 | 0.01 | 0.01 | 1.11 | 0.62 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 571.292 | 571.442 | 573.461 | 44.094 | 43.931 | 48.671 | 0.05 | 0.75 | 0.12 | 3.25 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 1075.436 | 1075.355 | 1086.901 | 576.767 | 576.708 | 588.277 | 0.02 | 0.02 | 0.35 | 0.66 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 282.486 | 282.569 | 294.177 | 83.174 | 83.106 | 86.560 | 0.06 | 0.16 | 1.32 | 1.33 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 362.749 | 362.735 | 378.086 | 219.466 | 219.336 | 224.411 | 0.01 | 0.12 | 1.35 | 0.75 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 120.451 | 120.454 | 124.798 | 28.093 | 28.067 | 31.433 | 0.01 | 0.13 | 1.16 | 2.80 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 796.066 | 795.972 | 886.964 | 977.319 | 977.275 | 1077.731 | 0.02 | 0.01 | 3.42 | 3.11 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 382.089 | 382.164 | 379.771 | 44.723 | 44.642 | 48.724 | 0.04 | 0.36 | 0.21 | 2.79 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 1083.614 | 1083.545 | 1165.090 | 978.344 | 978.322 | 1079.168 | 0.01 | 0.00 | 2.33 | 3.11 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 246.498 | 246.497 | 258.228 | 108.631 | 108.567 | 120.537 | 0.00 | 0.12 | 1.51 | 3.31 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 383.498 | 383.455 | 418.631 | 353.615 | 353.536 | 391.244 | 0.02 | 0.04 | 2.80 | 3.21 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 155.453 | 155.534 | 167.683 | 27.807 | 27.753 | 30.855 | 0.10 | 0.27 | 2.42 | 2.59 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 620.091 | 620.051 | 641.094 | 570.457 | 570.409 | 581.235 | 0.01 | 0.02 | 1.09 | 0.62 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 573.294 | 573.441 | 575.015 | 43.131 | 42.956 | 47.889 | 0.05 | 0.81 | 0.09 | 3.43 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 1076.384 | 1076.299 | 1087.799 | 576.841 | 576.771 | 588.361 | 0.02 | 0.02 | 0.35 | 0.66 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 285.967 | 286.047 | 297.442 | 82.994 | 82.922 | 86.497 | 0.06 | 0.17 | 1.28 | 1.38 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 366.513 | 366.499 | 381.732 | 219.518 | 219.401 | 224.558 | 0.01 | 0.11 | 1.33 | 0.77 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 120.469 | 120.472 | 124.812 | 28.095 | 28.068 | 31.433 | 0.00 | 0.14 | 1.16 | 2.80 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 796.078 | 795.982 | 886.971 | 977.314 | 977.281 | 1077.731 | 0.02 | 0.01 | 3.42 | 3.11 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 382.142 | 382.217 | 379.815 | 44.720 | 44.640 | 48.720 | 0.04 | 0.36 | 0.21 | 2.79 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 1083.650 | 1083.581 | 1165.116 | 978.345 | 978.322 | 1079.169 | 0.01 | 0.00 | 2.33 | 3.11 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 246.511 | 246.509 | 258.237 | 108.624 | 108.561 | 120.530 | 0.00 | 0.12 | 1.51 | 3.31 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 383.509 | 383.466 | 418.637 | 353.615 | 353.536 | 391.244 | 0.02 | 0.04 | 2.80 | 3.21 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 155.458 | 155.532 | 167.672 | 27.803 | 27.756 | 30.856 | 0.10 | 0.24 | 2.41 | 2.58 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 620.119 | 620.080 | 641.117 | 570.459 | 570.411 | 581.242 | 0.01 | 0.02 | 1.09 | 0.62 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 573.267 | 573.415 | 574.976 | 43.138 | 42.962 | 47.893 | 0.05 | 0.82 | 0.09 | 3.43 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 1076.405 | 1076.321 | 1087.807 | 576.855 | 576.785 | 588.381 | 0.02 | 0.02 | 0.35 | 0.66 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 285.971 | 286.051 | 297.432 | 83.004 | 82.931 | 86.504 | 0.06 | 0.17 | 1.28 | 1.38 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 366.537 | 366.523 | 381.744 | 219.543 | 219.426 | 224.585 | 0.01 | 0.11 | 1.33 | 0.77 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 93.938 | 93.944 | 100.279 | 27.838 | 27.810 | 31.218 | 0.01 | 0.14 | 2.11 | 2.84 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 769.462 | 769.364 | 862.487 | 977.325 | 977.290 | 1077.731 | 0.03 | 0.01 | 3.60 | 3.11 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 289.575 | 289.663 | 291.152 | 49.628 | 49.526 | 56.164 | 0.06 | 0.41 | 0.17 | 3.94 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 994.321 | 994.238 | 1081.349 | 980.769 | 980.737 | 1081.766 | 0.02 | 0.01 | 2.69 | 3.11 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 215.126 | 215.118 | 229.274 | 108.616 | 108.560 | 120.539 | 0.01 | 0.10 | 2.06 | 3.31 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 355.318 | 355.266 | 392.577 | 353.583 | 353.526 | 391.236 | 0.03 | 0.03 | 3.17 | 3.21 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 125.212 | 125.261 | 137.717 | 26.584 | 26.533 | 29.597 | 0.08 | 0.25 | 3.01 | 2.55 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 588.537 | 588.416 | 610.025 | 570.326 | 570.278 | 581.104 | 0.04 | 0.02 | 1.18 | 0.62 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 471.735 | 471.828 | 481.315 | 45.827 | 45.720 | 52.865 | 0.04 | 0.47 | 0.66 | 4.51 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 975.071 | 975.020 | 995.884 | 579.291 | 579.208 | 592.043 | 0.01 | 0.03 | 0.70 | 0.72 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 244.361 | 244.366 | 256.593 | 82.039 | 81.975 | 85.499 | 0.00 | 0.15 | 1.59 | 1.37 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 330.983 | 330.933 | 346.286 | 219.095 | 218.996 | 224.110 | 0.03 | 0.09 | 1.48 | 0.76 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 125.485 | 125.560 | 140.153 | 27.591 | 27.545 | 30.709 | 0.12 | 0.23 | 3.47 | 2.64 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 589.667 | 589.569 | 613.129 | 570.456 | 570.405 | 581.239 | 0.03 | 0.02 | 1.28 | 0.62 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 304.629 | 304.681 | 323.133 | 26.115 | 26.070 | 29.222 | 0.03 | 0.22 | 1.90 | 2.63 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 767.903 | 767.859 | 795.056 | 569.515 | 569.478 | 579.683 | 0.01 | 0.01 | 1.14 | 0.59 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 245.147 | 245.177 | 260.553 | 82.559 | 82.503 | 86.176 | 0.02 | 0.14 | 1.97 | 1.42 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 335.059 | 335.046 | 353.247 | 219.516 | 219.390 | 224.575 | 0.01 | 0.11 | 1.72 | 0.77 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 129.818 | 129.813 | 147.671 | 28.242 | 28.217 | 31.754 | 0.01 | 0.12 | 4.03 | 2.95 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 805.807 | 805.697 | 910.246 | 977.314 | 977.291 | 1077.732 | 0.03 | 0.00 | 3.83 | 3.11 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 458.610 | 458.690 | 481.239 | 28.527 | 28.485 | 32.423 | 0.03 | 0.21 | 1.56 | 3.28 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 1135.022 | 1135.047 | 1244.071 | 976.929 | 976.896 | 1077.001 | 0.00 | 0.01 | 2.92 | 3.10 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 265.725 | 265.718 | 288.744 | 108.855 | 108.822 | 120.964 | 0.01 | 0.06 | 2.66 | 3.35 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 395.059 | 395.007 | 441.842 | 353.716 | 353.640 | 391.355 | 0.03 | 0.04 | 3.53 | 3.21 |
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
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 58.847 | 58.839 | 59.174 | 17.602 | 17.597 | 16.713 | 0.03 | 0.03 | 0.19 | 0.74 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 524.400 | 524.321 | 532.142 | 714.801 | 714.779 | 699.048 | 0.03 | 0.01 | 0.49 | 0.75 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 171.411 | 171.445 | 166.065 | 40.085 | 40.045 | 39.367 | 0.04 | 0.20 | 1.08 | 0.56 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 664.971 | 664.922 | 662.692 | 715.473 | 715.437 | 699.959 | 0.01 | 0.01 | 0.11 | 0.74 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 148.319 | 148.341 | 147.624 | 76.877 | 76.859 | 75.160 | 0.03 | 0.05 | 0.16 | 0.75 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 240.165 | 240.155 | 243.209 | 258.172 | 258.143 | 252.530 | 0.01 | 0.02 | 0.42 | 0.74 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 84.716 | 84.739 | 82.541 | 18.907 | 18.886 | 18.137 | 0.05 | 0.11 | 0.89 | 0.62 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 348.750 | 348.697 | 340.665 | 309.638 | 309.529 | 308.184 | 0.03 | 0.07 | 0.79 | 0.15 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 366.992 | 366.999 | 388.113 | 50.617 | 50.543 | 51.755 | 0.00 | 0.29 | 1.81 | 0.78 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 703.362 | 703.247 | 706.210 | 322.630 | 322.425 | 318.241 | 0.03 | 0.13 | 0.14 | 0.44 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 183.127 | 183.140 | 179.915 | 48.300 | 48.264 | 47.170 | 0.01 | 0.15 | 0.60 | 0.77 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 213.254 | 213.249 | 207.042 | 120.599 | 120.539 | 119.340 | 0.00 | 0.10 | 1.00 | 0.33 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 58.851 | 58.843 | 59.181 | 17.604 | 17.598 | 16.714 | 0.03 | 0.03 | 0.19 | 0.74 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 524.405 | 524.325 | 532.149 | 714.800 | 714.779 | 699.048 | 0.03 | 0.01 | 0.49 | 0.75 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 171.419 | 171.454 | 166.073 | 40.084 | 40.044 | 39.366 | 0.04 | 0.20 | 1.08 | 0.56 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 664.979 | 664.930 | 662.701 | 715.473 | 715.436 | 699.959 | 0.01 | 0.01 | 0.11 | 0.74 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 148.323 | 148.345 | 147.630 | 76.877 | 76.859 | 75.160 | 0.03 | 0.05 | 0.16 | 0.75 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 240.169 | 240.159 | 243.215 | 258.173 | 258.143 | 252.530 | 0.01 | 0.02 | 0.42 | 0.74 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 84.712 | 84.735 | 82.542 | 18.909 | 18.887 | 18.137 | 0.05 | 0.11 | 0.89 | 0.62 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 348.751 | 348.699 | 340.670 | 309.640 | 309.530 | 308.186 | 0.03 | 0.07 | 0.79 | 0.15 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 366.995 | 367.001 | 388.118 | 50.617 | 50.543 | 51.755 | 0.00 | 0.29 | 1.81 | 0.78 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 703.370 | 703.255 | 706.219 | 322.635 | 322.430 | 318.246 | 0.03 | 0.13 | 0.14 | 0.44 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 183.128 | 183.141 | 179.916 | 48.301 | 48.266 | 47.171 | 0.01 | 0.15 | 0.60 | 0.77 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 213.256 | 213.250 | 207.045 | 120.602 | 120.542 | 119.342 | 0.00 | 0.10 | 1.00 | 0.34 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 57.284 | 57.276 | 57.636 | 17.586 | 17.583 | 16.613 | 0.03 | 0.01 | 0.21 | 0.81 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 522.739 | 522.661 | 530.421 | 714.815 | 714.780 | 699.048 | 0.03 | 0.01 | 0.49 | 0.75 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 171.022 | 171.057 | 165.825 | 40.378 | 40.349 | 39.614 | 0.04 | 0.14 | 1.05 | 0.61 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 664.768 | 664.717 | 662.544 | 715.451 | 715.436 | 699.958 | 0.02 | 0.00 | 0.11 | 0.74 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 147.590 | 147.611 | 146.988 | 76.825 | 76.797 | 75.050 | 0.03 | 0.07 | 0.14 | 0.78 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 238.630 | 238.620 | 241.694 | 258.179 | 258.133 | 252.518 | 0.01 | 0.04 | 0.42 | 0.74 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 87.150 | 87.178 | 84.434 | 18.386 | 18.364 | 17.812 | 0.06 | 0.11 | 1.08 | 0.46 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 350.667 | 350.617 | 342.310 | 309.643 | 309.537 | 308.195 | 0.03 | 0.07 | 0.81 | 0.15 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 368.949 | 368.950 | 389.460 | 50.564 | 50.501 | 51.221 | 0.00 | 0.25 | 1.76 | 0.47 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 703.931 | 703.817 | 706.627 | 322.579 | 322.374 | 318.219 | 0.03 | 0.13 | 0.13 | 0.44 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 184.680 | 184.691 | 181.111 | 48.047 | 48.013 | 47.032 | 0.01 | 0.14 | 0.66 | 0.70 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 215.120 | 215.114 | 208.619 | 120.551 | 120.489 | 119.330 | 0.01 | 0.10 | 1.04 | 0.32 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 57.286 | 57.278 | 57.639 | 17.586 | 17.584 | 16.614 | 0.03 | 0.01 | 0.21 | 0.81 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 522.741 | 522.662 | 530.424 | 714.815 | 714.780 | 699.048 | 0.03 | 0.01 | 0.49 | 0.75 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 171.030 | 171.065 | 165.833 | 40.378 | 40.349 | 39.614 | 0.04 | 0.15 | 1.05 | 0.61 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 664.775 | 664.724 | 662.552 | 715.451 | 715.436 | 699.958 | 0.02 | 0.00 | 0.11 | 0.74 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 147.593 | 147.614 | 146.992 | 76.824 | 76.797 | 75.050 | 0.03 | 0.07 | 0.14 | 0.78 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 238.632 | 238.622 | 241.697 | 258.179 | 258.133 | 252.518 | 0.01 | 0.04 | 0.42 | 0.74 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 87.151 | 87.179 | 84.436 | 18.386 | 18.364 | 17.812 | 0.06 | 0.11 | 1.08 | 0.46 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 350.673 | 350.622 | 342.317 | 309.644 | 309.538 | 308.197 | 0.03 | 0.07 | 0.81 | 0.14 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 368.951 | 368.952 | 389.465 | 50.565 | 50.501 | 51.221 | 0.00 | 0.25 | 1.76 | 0.47 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 703.939 | 703.825 | 706.636 | 322.583 | 322.378 | 318.224 | 0.03 | 0.13 | 0.13 | 0.44 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 184.682 | 184.693 | 181.113 | 48.049 | 48.015 | 47.033 | 0.01 | 0.14 | 0.66 | 0.70 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 215.124 | 215.118 | 208.623 | 120.554 | 120.492 | 119.332 | 0.01 | 0.10 | 1.04 | 0.32 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 41.717 | 41.712 | 44.920 | 17.336 | 17.330 | 16.514 | 0.02 | 0.03 | 2.38 | 0.68 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 507.123 | 507.052 | 517.736 | 714.806 | 714.780 | 699.048 | 0.03 | 0.01 | 0.69 | 0.75 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 93.652 | 93.686 | 97.476 | 42.127 | 42.083 | 43.815 | 0.07 | 0.21 | 1.30 | 1.32 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 589.343 | 589.291 | 598.103 | 716.862 | 716.841 | 701.201 | 0.02 | 0.01 | 0.49 | 0.74 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 125.004 | 125.018 | 128.661 | 77.318 | 77.309 | 75.712 | 0.02 | 0.02 | 0.94 | 0.70 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 222.314 | 222.305 | 228.261 | 258.204 | 258.132 | 252.518 | 0.01 | 0.06 | 0.87 | 0.74 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 69.675 | 69.704 | 68.747 | 16.312 | 16.294 | 16.330 | 0.08 | 0.09 | 0.46 | 0.03 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 331.204 | 331.115 | 325.537 | 309.562 | 309.456 | 308.146 | 0.05 | 0.07 | 0.57 | 0.14 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 323.396 | 323.458 | 336.829 | 35.424 | 35.347 | 39.585 | 0.04 | 0.39 | 1.32 | 3.53 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 639.423 | 639.315 | 645.469 | 318.307 | 318.122 | 316.746 | 0.03 | 0.12 | 0.32 | 0.14 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 158.122 | 158.130 | 157.240 | 46.872 | 46.829 | 46.394 | 0.01 | 0.18 | 0.19 | 0.31 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 191.951 | 191.922 | 188.106 | 120.130 | 120.065 | 119.045 | 0.03 | 0.11 | 0.68 | 0.29 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 64.465 | 64.503 | 68.371 | 17.871 | 17.845 | 17.618 | 0.12 | 0.13 | 1.89 | 0.19 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 327.454 | 327.408 | 325.920 | 309.645 | 309.527 | 308.197 | 0.03 | 0.08 | 0.15 | 0.14 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 116.860 | 116.899 | 120.663 | 16.780 | 16.742 | 17.074 | 0.07 | 0.19 | 1.04 | 0.28 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 381.363 | 381.293 | 379.816 | 311.896 | 311.779 | 309.085 | 0.04 | 0.08 | 0.13 | 0.29 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 143.405 | 143.452 | 143.253 | 46.387 | 46.355 | 45.656 | 0.07 | 0.14 | 0.05 | 0.51 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 190.589 | 190.597 | 188.775 | 120.460 | 120.401 | 119.295 | 0.01 | 0.10 | 0.32 | 0.31 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 63.227 | 63.220 | 69.832 | 17.776 | 17.761 | 16.924 | 0.02 | 0.07 | 3.16 | 0.70 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 528.799 | 528.714 | 542.794 | 714.814 | 714.774 | 699.047 | 0.03 | 0.01 | 0.86 | 0.75 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 289.250 | 289.284 | 324.050 | 20.692 | 20.662 | 20.174 | 0.02 | 0.15 | 3.58 | 0.41 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 756.555 | 756.562 | 798.810 | 714.543 | 714.527 | 698.710 | 0.00 | 0.00 | 1.76 | 0.75 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 161.233 | 161.223 | 171.314 | 76.586 | 76.563 | 74.882 | 0.01 | 0.06 | 1.96 | 0.75 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 246.821 | 246.815 | 256.581 | 258.226 | 258.147 | 252.533 | 0.01 | 0.06 | 1.27 | 0.74 |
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
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 75.657 | 75.654 | 77.033 | 22.257 | 22.233 | 22.409 | 0.01 | 0.12 | 0.60 | 0.15 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 485.942 | 485.842 | 492.686 | 641.394 | 641.352 | 626.753 | 0.04 | 0.01 | 0.46 | 0.78 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 361.915 | 361.979 | 364.073 | 48.064 | 47.953 | 48.453 | 0.04 | 0.46 | 0.19 | 0.34 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 817.427 | 817.362 | 822.221 | 646.613 | 646.586 | 632.154 | 0.02 | 0.01 | 0.20 | 0.76 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 175.810 | 175.819 | 177.078 | 74.520 | 74.486 | 73.324 | 0.01 | 0.09 | 0.24 | 0.53 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 243.829 | 243.791 | 247.383 | 232.900 | 232.853 | 228.029 | 0.03 | 0.04 | 0.48 | 0.71 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 94.391 | 94.420 | 93.382 | 21.809 | 21.785 | 21.507 | 0.06 | 0.12 | 0.37 | 0.23 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 489.144 | 489.071 | 478.599 | 502.756 | 502.708 | 493.338 | 0.03 | 0.02 | 0.73 | 0.63 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 171.955 | 171.993 | 174.742 | 43.563 | 43.445 | 43.558 | 0.04 | 0.55 | 0.52 | 0.09 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 614.389 | 614.282 | 602.018 | 510.244 | 510.139 | 500.488 | 0.03 | 0.04 | 0.68 | 0.64 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 185.142 | 185.144 | 183.210 | 67.434 | 67.383 | 66.194 | 0.00 | 0.15 | 0.35 | 0.60 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 262.113 | 262.093 | 256.977 | 187.197 | 187.137 | 183.874 | 0.02 | 0.06 | 0.66 | 0.59 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 75.766 | 75.763 | 77.298 | 22.262 | 22.238 | 22.428 | 0.01 | 0.12 | 0.66 | 0.16 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 485.983 | 485.883 | 492.905 | 641.285 | 641.244 | 626.639 | 0.04 | 0.01 | 0.47 | 0.78 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 362.098 | 362.160 | 364.503 | 48.050 | 47.937 | 48.412 | 0.03 | 0.47 | 0.21 | 0.33 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 817.491 | 817.428 | 822.529 | 646.484 | 646.455 | 632.025 | 0.02 | 0.01 | 0.21 | 0.76 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 175.925 | 175.934 | 177.364 | 74.505 | 74.479 | 73.326 | 0.01 | 0.07 | 0.27 | 0.52 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 243.914 | 243.874 | 247.642 | 232.854 | 232.813 | 227.991 | 0.03 | 0.04 | 0.51 | 0.70 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 94.439 | 94.469 | 93.468 | 21.820 | 21.793 | 21.524 | 0.06 | 0.14 | 0.36 | 0.22 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 489.461 | 489.386 | 479.055 | 503.007 | 502.951 | 493.535 | 0.03 | 0.02 | 0.72 | 0.64 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 172.245 | 172.282 | 175.140 | 43.561 | 43.440 | 43.561 | 0.04 | 0.56 | 0.54 | 0.09 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 614.939 | 614.832 | 602.864 | 510.566 | 510.460 | 500.839 | 0.03 | 0.04 | 0.66 | 0.64 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 185.245 | 185.248 | 183.396 | 67.482 | 67.430 | 66.296 | 0.00 | 0.16 | 0.34 | 0.57 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 262.306 | 262.286 | 257.324 | 187.348 | 187.291 | 184.092 | 0.02 | 0.06 | 0.64 | 0.58 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 74.015 | 74.011 | 75.431 | 22.247 | 22.225 | 22.272 | 0.01 | 0.11 | 0.63 | 0.04 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 484.306 | 484.199 | 490.955 | 641.390 | 641.350 | 626.751 | 0.04 | 0.01 | 0.46 | 0.78 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 361.116 | 361.178 | 363.426 | 48.065 | 47.945 | 48.473 | 0.03 | 0.50 | 0.21 | 0.36 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 817.071 | 817.002 | 821.912 | 646.584 | 646.576 | 632.140 | 0.02 | 0.00 | 0.20 | 0.76 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 174.600 | 174.610 | 175.984 | 74.500 | 74.463 | 73.216 | 0.01 | 0.10 | 0.26 | 0.57 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 242.206 | 242.165 | 245.715 | 232.838 | 232.807 | 227.959 | 0.03 | 0.03 | 0.48 | 0.71 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 96.205 | 96.229 | 94.974 | 21.664 | 21.642 | 21.430 | 0.05 | 0.11 | 0.44 | 0.18 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 491.035 | 490.955 | 480.328 | 502.763 | 502.732 | 493.358 | 0.03 | 0.01 | 0.74 | 0.63 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 172.301 | 172.336 | 174.919 | 43.282 | 43.186 | 43.403 | 0.04 | 0.45 | 0.49 | 0.17 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 614.695 | 614.586 | 602.228 | 510.282 | 510.189 | 500.541 | 0.04 | 0.04 | 0.68 | 0.64 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 186.209 | 186.211 | 184.097 | 67.435 | 67.382 | 66.248 | 0.00 | 0.16 | 0.38 | 0.57 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 263.843 | 263.821 | 258.536 | 187.281 | 187.218 | 183.971 | 0.02 | 0.07 | 0.68 | 0.59 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 74.104 | 74.101 | 75.626 | 22.249 | 22.235 | 22.290 | 0.01 | 0.07 | 0.67 | 0.05 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 484.331 | 484.230 | 491.113 | 641.283 | 641.247 | 626.650 | 0.04 | 0.01 | 0.47 | 0.78 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 361.284 | 361.346 | 363.831 | 48.047 | 47.932 | 48.432 | 0.03 | 0.48 | 0.23 | 0.34 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 817.136 | 817.068 | 822.208 | 646.459 | 646.449 | 632.016 | 0.02 | 0.00 | 0.21 | 0.76 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 174.700 | 174.710 | 176.229 | 74.502 | 74.461 | 73.223 | 0.01 | 0.11 | 0.29 | 0.56 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 242.283 | 242.241 | 245.924 | 232.796 | 232.771 | 227.928 | 0.03 | 0.02 | 0.50 | 0.71 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 96.281 | 96.305 | 95.095 | 21.679 | 21.656 | 21.455 | 0.05 | 0.12 | 0.42 | 0.17 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 491.384 | 491.306 | 480.830 | 503.019 | 502.974 | 493.554 | 0.03 | 0.02 | 0.73 | 0.64 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 172.611 | 172.646 | 175.339 | 43.281 | 43.182 | 43.405 | 0.04 | 0.46 | 0.51 | 0.17 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 615.268 | 615.159 | 603.099 | 510.604 | 510.510 | 500.890 | 0.04 | 0.04 | 0.67 | 0.64 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 186.332 | 186.335 | 184.308 | 67.488 | 67.435 | 66.359 | 0.00 | 0.16 | 0.37 | 0.54 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 264.069 | 264.046 | 258.925 | 187.438 | 187.374 | 184.189 | 0.02 | 0.07 | 0.66 | 0.58 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 52.588 | 52.585 | 57.865 | 20.795 | 20.786 | 21.470 | 0.01 | 0.04 | 3.04 | 0.57 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 462.340 | 462.230 | 473.231 | 641.371 | 641.367 | 626.751 | 0.05 | 0.00 | 0.77 | 0.78 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 286.603 | 286.653 | 300.563 | 46.346 | 46.264 | 47.878 | 0.03 | 0.36 | 1.54 | 1.12 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 749.936 | 749.839 | 770.031 | 651.459 | 651.439 | 636.889 | 0.03 | 0.01 | 0.87 | 0.76 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 146.113 | 146.105 | 152.256 | 74.680 | 74.640 | 73.805 | 0.01 | 0.11 | 1.35 | 0.38 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 218.936 | 218.896 | 226.444 | 232.785 | 232.742 | 227.922 | 0.04 | 0.04 | 1.11 | 0.70 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 75.847 | 75.858 | 76.108 | 20.889 | 20.872 | 20.829 | 0.03 | 0.09 | 0.11 | 0.04 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 470.315 | 470.239 | 461.486 | 502.981 | 502.939 | 493.527 | 0.03 | 0.02 | 0.63 | 0.64 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 126.118 | 126.165 | 121.981 | 41.402 | 41.331 | 44.420 | 0.07 | 0.34 | 1.14 | 2.32 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 561.250 | 561.147 | 545.143 | 511.109 | 511.034 | 502.396 | 0.04 | 0.03 | 0.98 | 0.57 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 158.656 | 158.640 | 157.582 | 67.747 | 67.701 | 66.979 | 0.02 | 0.14 | 0.22 | 0.36 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 240.059 | 240.019 | 236.238 | 187.210 | 187.143 | 183.986 | 0.03 | 0.07 | 0.53 | 0.57 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 82.607 | 82.621 | 87.669 | 21.536 | 21.509 | 21.383 | 0.03 | 0.13 | 1.92 | 0.11 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 477.564 | 477.467 | 473.294 | 503.033 | 502.972 | 493.554 | 0.04 | 0.02 | 0.29 | 0.64 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 321.033 | 321.071 | 332.131 | 22.416 | 22.379 | 22.851 | 0.02 | 0.18 | 1.11 | 0.39 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 733.717 | 733.651 | 733.275 | 516.245 | 516.195 | 503.765 | 0.02 | 0.02 | 0.02 | 0.82 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 183.624 | 183.639 | 186.076 | 66.488 | 66.444 | 65.444 | 0.02 | 0.13 | 0.44 | 0.51 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 255.544 | 255.524 | 255.049 | 187.423 | 187.347 | 184.177 | 0.01 | 0.08 | 0.06 | 0.57 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 65.136 | 65.137 | 73.591 | 22.343 | 22.324 | 22.809 | 0.00 | 0.09 | 3.83 | 0.40 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 475.334 | 475.246 | 489.164 | 641.394 | 641.354 | 626.753 | 0.04 | 0.01 | 0.95 | 0.78 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 86.430 | 86.474 | 105.527 | 24.862 | 24.818 | 25.326 | 0.10 | 0.22 | 6.02 | 0.42 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 499.826 | 499.812 | 523.878 | 642.050 | 642.024 | 627.098 | 0.01 | 0.01 | 1.53 | 0.79 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 145.132 | 145.115 | 156.769 | 73.727 | 73.704 | 72.858 | 0.02 | 0.06 | 2.48 | 0.39 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 229.615 | 229.579 | 240.862 | 232.912 | 232.857 | 228.052 | 0.03 | 0.05 | 1.56 | 0.70 |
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
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 96.155 | 96.148 | 95.783 | 26.990 | 26.976 | 26.971 | 0.01 | 0.07 | 0.13 | 0.00 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 1054.559 | 1054.477 | 1028.953 | 1306.857 | 1306.819 | 1262.593 | 0.02 | 0.01 | 0.83 | 1.17 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 231.474 | 231.562 | 216.914 | 41.192 | 41.109 | 40.313 | 0.08 | 0.40 | 2.25 | 0.66 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 1202.197 | 1202.149 | 1161.073 | 1307.625 | 1307.590 | 1263.803 | 0.01 | 0.01 | 1.18 | 1.15 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 231.082 | 231.113 | 228.266 | 137.669 | 137.610 | 134.288 | 0.03 | 0.09 | 0.42 | 0.82 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 451.122 | 451.119 | 443.230 | 471.405 | 471.316 | 456.292 | 0.00 | 0.04 | 0.59 | 1.10 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 159.582 | 159.617 | 154.557 | 32.813 | 32.769 | 31.340 | 0.04 | 0.22 | 1.09 | 1.19 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 479.207 | 479.053 | 472.359 | 343.918 | 343.801 | 349.637 | 0.06 | 0.07 | 0.47 | 0.56 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 852.893 | 853.107 | 832.793 | 60.743 | 60.611 | 63.676 | 0.05 | 0.43 | 0.81 | 1.60 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 1228.967 | 1228.900 | 1200.324 | 349.789 | 349.604 | 355.813 | 0.01 | 0.11 | 0.79 | 0.58 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 296.536 | 296.695 | 286.627 | 61.773 | 61.674 | 62.639 | 0.11 | 0.32 | 1.17 | 0.51 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 328.297 | 328.331 | 318.914 | 141.960 | 141.858 | 143.969 | 0.02 | 0.14 | 0.98 | 0.49 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 96.158 | 96.150 | 95.786 | 26.990 | 26.976 | 26.971 | 0.02 | 0.07 | 0.13 | 0.00 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 1054.561 | 1054.479 | 1028.956 | 1306.857 | 1306.819 | 1262.593 | 0.02 | 0.01 | 0.83 | 1.17 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 231.477 | 231.565 | 216.913 | 41.191 | 41.108 | 40.313 | 0.08 | 0.40 | 2.25 | 0.66 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 1202.199 | 1202.150 | 1161.071 | 1307.625 | 1307.590 | 1263.803 | 0.01 | 0.01 | 1.18 | 1.15 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 231.084 | 231.114 | 228.266 | 137.669 | 137.610 | 134.288 | 0.03 | 0.09 | 0.42 | 0.82 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 451.124 | 451.122 | 443.233 | 471.405 | 471.316 | 456.292 | 0.00 | 0.04 | 0.59 | 1.10 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 159.578 | 159.614 | 154.555 | 32.814 | 32.770 | 31.340 | 0.04 | 0.22 | 1.09 | 1.19 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 479.207 | 479.052 | 472.357 | 343.919 | 343.803 | 349.637 | 0.06 | 0.07 | 0.47 | 0.56 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 852.889 | 853.103 | 832.789 | 60.742 | 60.611 | 63.677 | 0.05 | 0.43 | 0.81 | 1.61 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 1228.967 | 1228.900 | 1200.320 | 349.791 | 349.606 | 355.813 | 0.01 | 0.11 | 0.79 | 0.58 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 296.533 | 296.692 | 286.625 | 61.774 | 61.675 | 62.639 | 0.11 | 0.32 | 1.17 | 0.51 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 328.294 | 328.329 | 318.912 | 141.962 | 141.860 | 143.969 | 0.02 | 0.14 | 0.98 | 0.49 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 92.757 | 92.751 | 92.397 | 26.832 | 26.816 | 26.696 | 0.01 | 0.08 | 0.13 | 0.10 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 1050.810 | 1050.728 | 1025.095 | 1306.858 | 1306.819 | 1262.595 | 0.02 | 0.01 | 0.83 | 1.17 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 231.822 | 231.914 | 217.361 | 41.297 | 41.218 | 40.342 | 0.08 | 0.38 | 2.23 | 0.72 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 1202.232 | 1202.184 | 1161.151 | 1307.624 | 1307.590 | 1263.803 | 0.01 | 0.01 | 1.18 | 1.15 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 229.205 | 229.231 | 226.365 | 137.487 | 137.427 | 134.060 | 0.02 | 0.09 | 0.42 | 0.84 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 447.659 | 447.653 | 439.661 | 471.392 | 471.310 | 456.286 | 0.00 | 0.03 | 0.61 | 1.10 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 165.404 | 165.436 | 159.157 | 31.293 | 31.247 | 30.271 | 0.04 | 0.23 | 1.32 | 0.81 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 482.891 | 482.740 | 475.790 | 343.877 | 343.769 | 349.651 | 0.06 | 0.06 | 0.49 | 0.56 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 857.624 | 857.821 | 836.866 | 63.001 | 62.884 | 64.301 | 0.05 | 0.37 | 0.83 | 0.73 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 1230.690 | 1230.620 | 1201.784 | 349.693 | 349.489 | 355.760 | 0.01 | 0.12 | 0.80 | 0.59 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 300.580 | 300.747 | 290.178 | 60.883 | 60.792 | 62.071 | 0.11 | 0.30 | 1.21 | 0.69 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 332.014 | 332.053 | 322.322 | 141.668 | 141.569 | 143.808 | 0.02 | 0.14 | 1.01 | 0.52 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 92.758 | 92.752 | 92.397 | 26.830 | 26.816 | 26.696 | 0.01 | 0.07 | 0.13 | 0.10 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 1050.810 | 1050.729 | 1025.094 | 1306.857 | 1306.819 | 1262.595 | 0.02 | 0.01 | 0.83 | 1.17 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 231.824 | 231.916 | 217.361 | 41.296 | 41.218 | 40.342 | 0.08 | 0.38 | 2.23 | 0.72 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 1202.233 | 1202.185 | 1161.149 | 1307.624 | 1307.590 | 1263.803 | 0.01 | 0.01 | 1.18 | 1.15 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 229.205 | 229.231 | 226.364 | 137.486 | 137.427 | 134.060 | 0.02 | 0.09 | 0.42 | 0.84 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 447.659 | 447.652 | 439.660 | 471.393 | 471.310 | 456.286 | 0.00 | 0.03 | 0.61 | 1.10 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 165.402 | 165.435 | 159.155 | 31.293 | 31.247 | 30.271 | 0.04 | 0.23 | 1.32 | 0.81 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 482.893 | 482.742 | 475.788 | 343.877 | 343.770 | 349.651 | 0.06 | 0.06 | 0.49 | 0.56 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 857.620 | 857.818 | 836.862 | 63.001 | 62.884 | 64.302 | 0.05 | 0.37 | 0.83 | 0.73 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 1230.690 | 1230.620 | 1201.781 | 349.695 | 349.491 | 355.760 | 0.01 | 0.12 | 0.80 | 0.59 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 300.579 | 300.746 | 290.176 | 60.883 | 60.792 | 62.071 | 0.11 | 0.30 | 1.21 | 0.69 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 332.014 | 332.052 | 322.320 | 141.669 | 141.571 | 143.808 | 0.02 | 0.14 | 1.01 | 0.52 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 74.699 | 74.699 | 76.116 | 26.788 | 26.770 | 26.665 | 0.00 | 0.09 | 0.62 | 0.09 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 1032.777 | 1032.714 | 1008.944 | 1306.858 | 1306.826 | 1262.595 | 0.01 | 0.00 | 0.79 | 1.17 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 143.145 | 143.233 | 135.174 | 40.492 | 40.419 | 42.079 | 0.12 | 0.36 | 1.99 | 1.31 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 1113.656 | 1113.620 | 1079.833 | 1309.631 | 1309.606 | 1266.017 | 0.01 | 0.00 | 1.04 | 1.15 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 207.822 | 207.832 | 207.498 | 137.625 | 137.569 | 134.218 | 0.01 | 0.08 | 0.05 | 0.83 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 428.925 | 428.922 | 423.043 | 471.404 | 471.310 | 456.285 | 0.00 | 0.04 | 0.46 | 1.10 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 131.211 | 131.300 | 131.687 | 24.181 | 24.126 | 25.479 | 0.14 | 0.27 | 0.10 | 1.13 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 441.736 | 441.623 | 444.092 | 343.574 | 343.457 | 349.430 | 0.05 | 0.07 | 0.19 | 0.57 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 753.513 | 753.565 | 744.822 | 40.337 | 40.223 | 44.561 | 0.01 | 0.57 | 0.39 | 3.24 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 1112.430 | 1112.377 | 1106.213 | 351.233 | 351.037 | 358.321 | 0.01 | 0.11 | 0.19 | 0.68 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 252.349 | 252.463 | 250.751 | 58.039 | 57.953 | 60.101 | 0.09 | 0.30 | 0.23 | 1.19 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 286.337 | 286.373 | 285.681 | 140.724 | 140.612 | 143.093 | 0.03 | 0.16 | 0.08 | 0.58 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 107.551 | 107.606 | 114.780 | 28.967 | 28.912 | 29.722 | 0.10 | 0.28 | 2.08 | 0.68 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 422.494 | 422.368 | 430.354 | 343.843 | 343.715 | 349.644 | 0.06 | 0.07 | 0.62 | 0.57 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 162.658 | 162.731 | 166.432 | 22.892 | 22.826 | 24.375 | 0.09 | 0.33 | 0.74 | 1.29 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 471.267 | 471.182 | 477.413 | 343.138 | 342.994 | 348.696 | 0.04 | 0.08 | 0.44 | 0.55 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 209.721 | 209.836 | 211.618 | 58.707 | 58.628 | 60.729 | 0.11 | 0.27 | 0.28 | 1.15 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 265.939 | 266.012 | 269.557 | 141.456 | 141.367 | 143.752 | 0.05 | 0.13 | 0.44 | 0.55 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 132.420 | 132.407 | 138.582 | 27.197 | 27.182 | 27.213 | 0.02 | 0.08 | 1.49 | 0.03 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 1090.672 | 1090.580 | 1071.386 | 1306.850 | 1306.819 | 1262.594 | 0.02 | 0.00 | 0.60 | 1.17 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 751.381 | 751.497 | 756.292 | 28.048 | 28.022 | 28.290 | 0.03 | 0.13 | 0.21 | 0.22 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 1710.787 | 1710.884 | 1690.447 | 1306.797 | 1306.774 | 1262.455 | 0.01 | 0.00 | 0.40 | 1.17 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 300.360 | 300.392 | 303.343 | 137.704 | 137.651 | 134.328 | 0.02 | 0.08 | 0.32 | 0.82 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 492.943 | 492.942 | 490.227 | 471.396 | 471.318 | 456.294 | 0.00 | 0.03 | 0.18 | 1.10 |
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
