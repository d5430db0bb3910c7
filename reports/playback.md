# Playback at the signoff corners

Written by `luprox playback --all-corners --models build/model --reference-step 1 --workers 8`.

The model files were written by `luprox fit at commit 9d610c1: luprox fit --device all --workers 16 --report reports/refit.md --refit-from build/model-fit`.

Every arc, side state and input edge of the cells runs at each corner's temperature in the luprox solver on the BSIM4 model, in ngspice on the corner's luprox card, and in ngspice on the kit with the corner's threshold lines. The input is a straight ramp whose 20% to 80% time is the entry's transition. Delay is taken at 50% of the supply and slew from 20% to 80%. The solver runs at its own maximum step of 10 ps.

Both ngspice runs halve their maximum step case by case until a halving moves delay and slew by less than a tenth of the solver's bound. The first step is 1 ps for an entry whose bound is the 0.2 ps floor. An entry whose solver bound is 2 or 4 times the floor starts at 2 or 4 times that step, because ngspice's step error grows with the step. The card references settled with 10 at 0.25 ps, 287 at 0.5 ps, 121 at 1 ps, 374 at 2 ps, and the kit references with 7 at 0.25 ps, 290 at 0.5 ps, 118 at 1 ps, 377 at 2 ps.

The model files were written by:

- sky130_fd_pr__nfet_01v8: luprox fit at commit 9d610c1: luprox fit --device all --workers 16 --report reports/refit.md --refit-from build/model-fit
- sky130_fd_pr__pfet_01v8: luprox fit at commit 9d610c1: luprox fit --device all --workers 16 --report reports/refit.md --refit-from build/model-fit

The solver error is the solver against ngspice on the card, in shares of 0.5% or 0.2 ps, whichever is larger. The model error is ngspice on the card against ngspice on the kit, in shares of 3% or 1.2 ps, whichever is larger. A share above 1 is a miss. A cell that the exclusions leave out at a corner is run and reported, and its misses do not fail the run.

| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst model entry | result |
|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | 0.31 | 0.32 | slew at 1500 ps, 0.5 fF | 0.88 | 0.48 | delay at 1500 ps, 0.5 fF | left out |
| nominal | luprox_inv_1 | A->Y rise | 0.05 | 0.22 | slew at 1500 ps, 0.5 fF | 0.70 | 0.77 | slew at 50 ps, 30 fF | left out |
| nominal | luprox_mux2_1 | A0->Y rise | 0.05 | 0.26 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 0.64 | 0.81 | slew at 150 ps, 8 fF (A1=1 S=0) | left out |
| nominal | luprox_mux2_1 | A0->Y fall | 0.08 | 0.49 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 0.58 | 0.66 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | left out |
| nominal | luprox_mux2_1 | A1->Y rise | 0.05 | 0.29 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 0.63 | 0.80 | slew at 150 ps, 8 fF (A0=0 S=1) | left out |
| nominal | luprox_mux2_1 | A1->Y fall | 0.09 | 0.60 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 0.66 | 0.61 | delay at 5 ps, 0.5 fF (A0=0 S=1) | left out |
| nominal | luprox_mux2_1 | S->Y rise | 0.07 | 0.24 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 0.73 | 0.81 | slew at 150 ps, 8 fF (A0=1 A1=0) | left out |
| nominal | luprox_mux2_1 | S->Y fall | 0.14 | 0.30 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 0.97 | 0.88 | delay at 5 ps, 0.5 fF (A0=0 A1=1) | left out |
| nominal | luprox_nand2_1 | A->Y fall | 0.34 | 0.26 | delay at 1500 ps, 0.5 fF (B=1) | 1.37 | 0.42 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| nominal | luprox_nand2_1 | A->Y rise | 0.05 | 0.19 | slew at 1500 ps, 0.5 fF (B=1) | 0.70 | 0.77 | slew at 50 ps, 30 fF (B=1) | left out |
| nominal | luprox_nand2_1 | B->Y fall | 0.50 | 0.26 | delay at 1500 ps, 0.5 fF (A=1) | 0.63 | 0.45 | delay at 1500 ps, 0.5 fF (A=1) | left out |
| nominal | luprox_nand2_1 | B->Y rise | 0.06 | 0.19 | slew at 1500 ps, 0.5 fF (A=1) | 0.68 | 0.76 | slew at 5 ps, 85 fF (A=1) | left out |
| nominal | luprox_nor2_1 | A->Y fall | 0.34 | 0.30 | delay at 1500 ps, 0.5 fF (B=0) | 0.32 | 0.33 | slew at 1500 ps, 0.5 fF (B=0) | left out |
| nominal | luprox_nor2_1 | A->Y rise | 0.03 | 0.16 | slew at 1500 ps, 0.5 fF (B=0) | 1.57 | 1.54 | delay at 5 ps, 0.5 fF (B=0) | model miss, left out |
| nominal | luprox_nor2_1 | B->Y fall | 0.27 | 0.27 | delay at 1500 ps, 0.5 fF (A=0) | 0.64 | 0.38 | delay at 1500 ps, 0.5 fF (A=0) | left out |
| nominal | luprox_nor2_1 | B->Y rise | 0.06 | 0.29 | slew at 1500 ps, 0.5 fF (A=0) | 1.48 | 1.53 | slew at 5 ps, 0.5 fF (A=0) | model miss, left out |
| kit_point | luprox_inv_1 | A->Y fall | 0.12 | 0.31 | slew at 1500 ps, 0.5 fF | 7.68 | 1.40 | delay at 1500 ps, 0.5 fF | model miss, left out |
| kit_point | luprox_inv_1 | A->Y rise | 0.05 | 0.16 | slew at 150 ps, 8 fF | 2.09 | 1.75 | delay at 5 ps, 85 fF | model miss, left out |
| kit_point | luprox_mux2_1 | A0->Y rise | 0.04 | 0.26 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 1.83 | 1.74 | delay at 5 ps, 85 fF (A1=1 S=0) | model miss, left out |
| kit_point | luprox_mux2_1 | A0->Y fall | 0.07 | 0.54 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 1.07 | 1.44 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | model miss, left out |
| kit_point | luprox_mux2_1 | A1->Y rise | 0.04 | 0.21 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 1.84 | 1.74 | delay at 5 ps, 85 fF (A0=1 S=1) | model miss, left out |
| kit_point | luprox_mux2_1 | A1->Y fall | 0.07 | 0.63 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 0.98 | 1.46 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | model miss, left out |
| kit_point | luprox_mux2_1 | S->Y rise | 0.04 | 0.17 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.91 | 1.74 | delay at 5 ps, 85 fF (A0=0 A1=1) | model miss, left out |
| kit_point | luprox_mux2_1 | S->Y fall | 0.09 | 0.26 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.22 | 0.34 | delay at 1500 ps, 0.5 fF (A0=1 A1=0) | model miss, left out |
| kit_point | luprox_nand2_1 | A->Y fall | 0.07 | 0.24 | slew at 1500 ps, 0.5 fF (B=1) | 5.17 | 1.32 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| kit_point | luprox_nand2_1 | A->Y rise | 0.04 | 0.14 | slew at 150 ps, 8 fF (B=1) | 2.10 | 1.75 | delay at 5 ps, 85 fF (B=1) | model miss, left out |
| kit_point | luprox_nand2_1 | B->Y fall | 0.20 | 0.28 | slew at 1500 ps, 0.5 fF (A=1) | 4.36 | 1.16 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| kit_point | luprox_nand2_1 | B->Y rise | 0.04 | 0.18 | slew at 150 ps, 8 fF (A=1) | 2.10 | 1.77 | delay at 5 ps, 85 fF (A=1) | model miss, left out |
| kit_point | luprox_nor2_1 | A->Y fall | 0.15 | 0.26 | slew at 1500 ps, 0.5 fF (B=0) | 6.73 | 0.90 | delay at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| kit_point | luprox_nor2_1 | A->Y rise | 0.02 | 0.14 | slew at 150 ps, 8 fF (B=0) | 1.19 | 0.99 | delay at 5 ps, 85 fF (B=0) | model miss, left out |
| kit_point | luprox_nor2_1 | B->Y fall | 0.18 | 0.30 | slew at 1500 ps, 0.5 fF (A=0) | 4.64 | 0.60 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| kit_point | luprox_nor2_1 | B->Y rise | 0.04 | 0.25 | slew at 1500 ps, 0.5 fF (A=0) | 1.95 | 0.99 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| slow_hot | luprox_inv_1 | A->Y fall | 0.23 | 0.26 | slew at 1500 ps, 0.5 fF | 5.07 | 0.09 | delay at 1500 ps, 0.5 fF | model miss, left out |
| slow_hot | luprox_inv_1 | A->Y rise | 0.06 | 0.22 | slew at 1500 ps, 0.5 fF | 2.44 | 1.49 | delay at 1500 ps, 0.5 fF | model miss, left out |
| slow_hot | luprox_mux2_1 | A0->Y rise | 0.03 | 0.32 | slew at 1500 ps, 0.5 fF (A1=1 S=0) | 1.90 | 1.48 | delay at 5 ps, 85 fF (A1=0 S=0) | model miss, left out |
| slow_hot | luprox_mux2_1 | A0->Y fall | 0.10 | 0.72 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 1.09 | 0.20 | delay at 1500 ps, 0.5 fF (A1=0 S=0) | model miss, left out |
| slow_hot | luprox_mux2_1 | A1->Y rise | 0.03 | 0.28 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 1.92 | 1.48 | delay at 5 ps, 85 fF (A0=0 S=1) | model miss, left out |
| slow_hot | luprox_mux2_1 | A1->Y fall | 0.09 | 0.68 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 1.09 | 0.21 | delay at 1500 ps, 0.5 fF (A0=0 S=1) | model miss, left out |
| slow_hot | luprox_mux2_1 | S->Y rise | 0.05 | 0.34 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.97 | 1.49 | delay at 5 ps, 85 fF (A0=0 A1=1) | model miss, left out |
| slow_hot | luprox_mux2_1 | S->Y fall | 0.11 | 0.44 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.03 | 0.40 | delay at 1500 ps, 0.5 fF (A0=1 A1=0) | model miss, left out |
| slow_hot | luprox_nand2_1 | A->Y fall | 0.10 | 0.22 | slew at 1500 ps, 0.5 fF (B=1) | 2.70 | 0.11 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| slow_hot | luprox_nand2_1 | A->Y rise | 0.05 | 0.16 | slew at 1500 ps, 0.5 fF (B=1) | 2.43 | 1.49 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| slow_hot | luprox_nand2_1 | B->Y fall | 0.13 | 0.29 | slew at 1500 ps, 0.5 fF (A=1) | 2.09 | 0.28 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| slow_hot | luprox_nand2_1 | B->Y rise | 0.05 | 0.18 | slew at 1500 ps, 0.5 fF (A=1) | 2.49 | 1.93 | delay at 5 ps, 0.5 fF (A=1) | model miss, left out |
| slow_hot | luprox_nor2_1 | A->Y fall | 0.18 | 0.21 | slew at 150 ps, 8 fF (B=0) | 3.63 | 0.10 | delay at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| slow_hot | luprox_nor2_1 | A->Y rise | 0.03 | 0.20 | slew at 1500 ps, 0.5 fF (B=0) | 1.56 | 0.23 | delay at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| slow_hot | luprox_nor2_1 | B->Y fall | 0.10 | 0.21 | slew at 150 ps, 8 fF (A=0) | 1.81 | 0.46 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| slow_hot | luprox_nor2_1 | B->Y rise | 0.05 | 0.28 | slew at 1500 ps, 0.5 fF (A=0) | 1.80 | 0.36 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| fast_cold | luprox_inv_1 | A->Y fall | 0.15 | 0.26 | slew at 1500 ps, 0.5 fF | 10.85 | 1.23 | delay at 1500 ps, 0.5 fF | model miss, left out |
| fast_cold | luprox_inv_1 | A->Y rise | 0.05 | 0.17 | slew at 150 ps, 8 fF | 2.35 | 1.94 | delay at 5 ps, 85 fF | model miss, left out |
| fast_cold | luprox_mux2_1 | A0->Y rise | 0.04 | 0.21 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 2.07 | 1.93 | delay at 5 ps, 85 fF (A1=1 S=0) | model miss, left out |
| fast_cold | luprox_mux2_1 | A0->Y fall | 0.07 | 0.39 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 1.14 | 2.44 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | model miss, left out |
| fast_cold | luprox_mux2_1 | A1->Y rise | 0.05 | 0.17 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 2.08 | 1.93 | delay at 5 ps, 85 fF (A0=1 S=1) | model miss, left out |
| fast_cold | luprox_mux2_1 | A1->Y fall | 0.08 | 0.48 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 1.14 | 2.55 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | model miss, left out |
| fast_cold | luprox_mux2_1 | S->Y rise | 0.06 | 0.19 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 2.91 | 1.93 | delay at 1500 ps, 0.5 fF (A0=0 A1=1) | model miss, left out |
| fast_cold | luprox_mux2_1 | S->Y fall | 0.12 | 0.29 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 2.80 | 0.55 | delay at 1500 ps, 0.5 fF (A0=1 A1=0) | model miss, left out |
| fast_cold | luprox_nand2_1 | A->Y fall | 0.15 | 0.22 | slew at 1500 ps, 0.5 fF (B=1) | 12.75 | 1.11 | delay at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| fast_cold | luprox_nand2_1 | A->Y rise | 0.05 | 0.18 | slew at 150 ps, 8 fF (B=1) | 2.35 | 1.94 | delay at 5 ps, 85 fF (B=1) | model miss, left out |
| fast_cold | luprox_nand2_1 | B->Y fall | 0.45 | 0.35 | delay at 1500 ps, 0.5 fF (A=1) | 10.94 | 0.92 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| fast_cold | luprox_nand2_1 | B->Y rise | 0.05 | 0.16 | slew at 150 ps, 8 fF (A=1) | 2.36 | 1.95 | delay at 5 ps, 85 fF (A=1) | model miss, left out |
| fast_cold | luprox_nor2_1 | A->Y fall | 0.17 | 0.27 | slew at 150 ps, 8 fF (B=0) | 9.88 | 0.82 | delay at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| fast_cold | luprox_nor2_1 | A->Y rise | 0.02 | 0.13 | slew at 150 ps, 8 fF (B=0) | 1.45 | 1.14 | delay at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| fast_cold | luprox_nor2_1 | B->Y fall | 0.36 | 0.30 | delay at 1500 ps, 0.5 fF (A=0) | 11.91 | 0.67 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| fast_cold | luprox_nor2_1 | B->Y rise | 0.05 | 0.21 | slew at 1500 ps, 0.5 fF (A=0) | 2.65 | 1.05 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| skew_np | luprox_inv_1 | A->Y fall | 0.08 | 0.26 | slew at 1500 ps, 0.5 fF | 0.99 | 1.78 | slew at 1500 ps, 0.5 fF | model miss, left out |
| skew_np | luprox_inv_1 | A->Y rise | 0.05 | 0.31 | slew at 1500 ps, 0.5 fF | 1.60 | 0.90 | delay at 1500 ps, 0.5 fF | model miss, left out |
| skew_np | luprox_mux2_1 | A0->Y rise | 0.04 | 0.53 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 1.30 | 0.93 | delay at 5 ps, 85 fF (A1=1 S=0) | model miss, left out |
| skew_np | luprox_mux2_1 | A0->Y fall | 0.05 | 0.46 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 0.98 | 0.67 | delay at 1500 ps, 0.5 fF (A1=1 S=0) | left out |
| skew_np | luprox_mux2_1 | A1->Y rise | 0.04 | 0.52 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 1.31 | 0.93 | delay at 5 ps, 85 fF (A0=1 S=1) | model miss, left out |
| skew_np | luprox_mux2_1 | A1->Y fall | 0.04 | 0.44 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 0.99 | 0.67 | delay at 1500 ps, 0.5 fF (A0=1 S=1) | left out |
| skew_np | luprox_mux2_1 | S->Y rise | 0.08 | 0.40 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.41 | 0.95 | delay at 1500 ps, 85 fF (A0=1 A1=0) | model miss, left out |
| skew_np | luprox_mux2_1 | S->Y fall | 0.07 | 0.33 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 0.86 | 0.42 | delay at 1500 ps, 0.5 fF (A0=0 A1=1) | left out |
| skew_np | luprox_nand2_1 | A->Y fall | 0.04 | 0.25 | slew at 1500 ps, 0.5 fF (B=1) | 0.64 | 1.84 | slew at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| skew_np | luprox_nand2_1 | A->Y rise | 0.04 | 0.30 | slew at 1500 ps, 0.5 fF (B=1) | 1.50 | 1.07 | delay at 5 ps, 85 fF (B=1) | model miss, left out |
| skew_np | luprox_nand2_1 | B->Y fall | 0.05 | 0.31 | slew at 1500 ps, 0.5 fF (A=1) | 0.87 | 1.57 | slew at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| skew_np | luprox_nand2_1 | B->Y rise | 0.23 | 0.28 | slew at 1500 ps, 0.5 fF (A=1) | 2.95 | 0.91 | delay at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| skew_np | luprox_nor2_1 | A->Y fall | 0.07 | 0.27 | slew at 1500 ps, 0.5 fF (B=0) | 0.82 | 1.20 | slew at 1500 ps, 0.5 fF (B=0) | model miss, left out |
| skew_np | luprox_nor2_1 | A->Y rise | 0.03 | 0.20 | slew at 1500 ps, 0.5 fF (B=0) | 0.77 | 0.64 | delay at 1500 ps, 0.5 fF (B=0) | left out |
| skew_np | luprox_nor2_1 | B->Y fall | 0.07 | 0.19 | slew at 150 ps, 8 fF (A=0) | 1.07 | 0.71 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| skew_np | luprox_nor2_1 | B->Y rise | 0.23 | 0.31 | slew at 1500 ps, 0.5 fF (A=0) | 4.86 | 0.65 | delay at 1500 ps, 0.5 fF (A=0) | model miss, left out |
| skew_pn | luprox_inv_1 | A->Y fall | 0.19 | 0.31 | slew at 150 ps, 8 fF | 0.60 | 0.69 | slew at 50 ps, 30 fF | left out |
| skew_pn | luprox_inv_1 | A->Y rise | 0.09 | 0.11 | slew at 150 ps, 8 fF | 0.92 | 1.87 | slew at 1500 ps, 0.5 fF | model miss, left out |
| skew_pn | luprox_mux2_1 | A0->Y rise | 0.07 | 0.33 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 0.83 | 1.29 | slew at 5 ps, 85 fF (A1=0 S=0) | model miss, left out |
| skew_pn | luprox_mux2_1 | A0->Y fall | 0.11 | 0.29 | slew at 1500 ps, 0.5 fF (A1=0 S=0) | 0.74 | 1.65 | slew at 5 ps, 0.5 fF (A1=1 S=0) | model miss, left out |
| skew_pn | luprox_mux2_1 | A1->Y rise | 0.07 | 0.33 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | 0.82 | 1.29 | slew at 5 ps, 85 fF (A0=1 S=1) | model miss, left out |
| skew_pn | luprox_mux2_1 | A1->Y fall | 0.12 | 0.26 | slew at 1500 ps, 0.5 fF (A0=1 S=1) | 0.84 | 1.78 | slew at 1500 ps, 0.5 fF (A0=0 S=1) | model miss, left out |
| skew_pn | luprox_mux2_1 | S->Y rise | 0.11 | 0.39 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 0.88 | 1.29 | slew at 1500 ps, 85 fF (A0=1 A1=0) | model miss, left out |
| skew_pn | luprox_mux2_1 | S->Y fall | 0.11 | 0.39 | slew at 1500 ps, 0.5 fF (A0=0 A1=1) | 1.86 | 1.62 | delay at 1500 ps, 0.5 fF (A0=1 A1=0) | model miss, left out |
| skew_pn | luprox_nand2_1 | A->Y fall | 0.33 | 0.21 | delay at 1500 ps, 0.5 fF (B=1) | 0.50 | 0.59 | slew at 50 ps, 30 fF (B=1) | left out |
| skew_pn | luprox_nand2_1 | A->Y rise | 0.08 | 0.14 | slew at 1500 ps, 0.5 fF (B=1) | 0.91 | 1.90 | slew at 1500 ps, 0.5 fF (B=1) | model miss, left out |
| skew_pn | luprox_nand2_1 | B->Y fall | 0.43 | 0.20 | delay at 1500 ps, 0.5 fF (A=1) | 0.51 | 0.59 | slew at 50 ps, 30 fF (A=1) | left out |
| skew_pn | luprox_nand2_1 | B->Y rise | 0.08 | 0.11 | slew at 5 ps, 0.5 fF (A=1) | 0.90 | 1.78 | slew at 1500 ps, 0.5 fF (A=1) | model miss, left out |
| skew_pn | luprox_nor2_1 | A->Y fall | 0.24 | 0.32 | slew at 150 ps, 8 fF (B=0) | 0.61 | 0.68 | slew at 50 ps, 30 fF (B=0) | left out |
| skew_pn | luprox_nor2_1 | A->Y rise | 0.04 | 0.09 | slew at 150 ps, 8 fF (B=0) | 2.28 | 2.42 | slew at 1500 ps, 85 fF (B=0) | model miss, left out |
| skew_pn | luprox_nor2_1 | B->Y fall | 0.49 | 0.33 | delay at 1500 ps, 0.5 fF (A=0) | 0.60 | 0.68 | slew at 5 ps, 85 fF (A=0) | left out |
| skew_pn | luprox_nor2_1 | B->Y rise | 0.02 | 0.13 | slew at 1500 ps, 0.5 fF (A=0) | 2.26 | 2.42 | slew at 1500 ps, 85 fF (A=0) | model miss, left out |

96 arcs at 6 corners from 792 entries in each simulation. 0 judged arcs miss a bound, and 96 arcs are left out. The largest solver error is 0.72 (slow_hot luprox_mux2_1 A0->Y fall, slew at 1500 ps, 0.5 fF (A1=0 S=0)), and the largest model error is 12.75 (fast_cold luprox_nand2_1 A->Y fall, delay at 1500 ps, 0.5 fF (B=1)). The run took 24.8 s on 8 workers.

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
| nominal | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 11.952 | 11.953 | 11.879 | 7.077 | 7.074 | 7.025 | 0.00 | 0.01 | 0.06 | 0.04 |
| nominal | luprox_inv_1 | A->Y fall | - | 5 | 85 | 302.496 | 302.410 | 302.361 | 386.433 | 386.311 | 386.290 | 0.06 | 0.06 | 0.01 | 0.00 |
| nominal | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | -19.334 | -19.271 | -20.329 | 124.195 | 123.998 | 125.812 | 0.31 | 0.32 | 0.88 | 0.48 |
| nominal | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 804.072 | 804.103 | 805.921 | 624.288 | 624.121 | 624.416 | 0.01 | 0.05 | 0.08 | 0.02 |
| nominal | luprox_inv_1 | A->Y fall | - | 150 | 8 | 87.077 | 87.128 | 87.285 | 61.369 | 61.274 | 61.328 | 0.12 | 0.31 | 0.06 | 0.03 |
| nominal | luprox_inv_1 | A->Y fall | - | 50 | 30 | 130.939 | 130.950 | 130.941 | 139.487 | 139.412 | 139.411 | 0.02 | 0.11 | 0.00 | 0.00 |
| nominal | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 19.697 | 19.695 | 19.176 | 15.624 | 15.619 | 15.335 | 0.01 | 0.02 | 0.43 | 0.24 |
| nominal | luprox_inv_1 | A->Y rise | - | 5 | 85 | 602.210 | 602.116 | 589.735 | 853.076 | 853.040 | 833.913 | 0.03 | 0.01 | 0.70 | 0.76 |
| nominal | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 237.422 | 237.454 | 234.667 | 143.544 | 143.387 | 142.820 | 0.03 | 0.22 | 0.40 | 0.13 |
| nominal | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1290.856 | 1290.868 | 1272.321 | 945.642 | 945.561 | 928.299 | 0.00 | 0.02 | 0.49 | 0.62 |
| nominal | luprox_inv_1 | A->Y rise | - | 150 | 8 | 137.207 | 137.244 | 135.031 | 97.195 | 97.111 | 95.330 | 0.05 | 0.17 | 0.55 | 0.62 |
| nominal | luprox_inv_1 | A->Y rise | - | 50 | 30 | 244.342 | 244.342 | 239.498 | 308.156 | 308.078 | 301.141 | 0.00 | 0.05 | 0.67 | 0.77 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 84.052 | 84.048 | 83.130 | 22.190 | 22.183 | 21.745 | 0.01 | 0.04 | 0.37 | 0.36 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 673.646 | 673.573 | 660.878 | 854.420 | 854.362 | 834.993 | 0.02 | 0.01 | 0.64 | 0.77 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 235.858 | 235.916 | 234.869 | 41.508 | 41.454 | 40.859 | 0.05 | 0.26 | 0.15 | 0.49 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 846.207 | 846.166 | 833.834 | 855.668 | 855.631 | 836.181 | 0.01 | 0.01 | 0.49 | 0.78 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 189.441 | 189.460 | 187.695 | 93.327 | 93.298 | 91.092 | 0.02 | 0.06 | 0.31 | 0.81 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 311.734 | 311.718 | 306.737 | 309.532 | 309.466 | 302.284 | 0.01 | 0.04 | 0.54 | 0.79 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 112.925 | 112.969 | 111.026 | 23.502 | 23.467 | 22.762 | 0.08 | 0.17 | 0.58 | 0.59 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 443.682 | 443.634 | 439.272 | 391.855 | 391.794 | 390.951 | 0.02 | 0.03 | 0.33 | 0.07 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 499.267 | 499.349 | 493.180 | 50.138 | 50.016 | 49.050 | 0.03 | 0.49 | 0.42 | 0.66 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 877.860 | 877.769 | 870.427 | 400.283 | 400.111 | 398.950 | 0.02 | 0.09 | 0.28 | 0.10 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 226.023 | 226.081 | 222.660 | 60.978 | 60.925 | 59.816 | 0.05 | 0.18 | 0.51 | 0.62 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 270.417 | 270.418 | 266.498 | 153.466 | 153.385 | 151.999 | 0.00 | 0.10 | 0.49 | 0.30 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 84.060 | 84.056 | 83.142 | 22.190 | 22.183 | 21.746 | 0.01 | 0.04 | 0.37 | 0.36 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 673.652 | 673.579 | 660.889 | 854.420 | 854.362 | 834.993 | 0.02 | 0.01 | 0.64 | 0.77 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 235.868 | 235.926 | 234.886 | 41.508 | 41.454 | 40.859 | 0.05 | 0.26 | 0.15 | 0.49 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 846.213 | 846.172 | 833.847 | 855.668 | 855.631 | 836.181 | 0.01 | 0.01 | 0.49 | 0.78 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 189.446 | 189.465 | 187.703 | 93.325 | 93.296 | 91.091 | 0.02 | 0.06 | 0.31 | 0.81 |
| nominal | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 311.740 | 311.723 | 306.747 | 309.531 | 309.466 | 302.283 | 0.01 | 0.04 | 0.54 | 0.79 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 112.923 | 112.967 | 111.026 | 23.501 | 23.467 | 22.762 | 0.08 | 0.17 | 0.58 | 0.59 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 443.685 | 443.636 | 439.280 | 391.853 | 391.796 | 390.955 | 0.02 | 0.03 | 0.33 | 0.07 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 499.263 | 499.345 | 493.178 | 50.139 | 50.017 | 49.051 | 0.03 | 0.49 | 0.42 | 0.66 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 877.863 | 877.771 | 870.436 | 400.288 | 400.116 | 398.958 | 0.02 | 0.09 | 0.28 | 0.10 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 226.021 | 226.079 | 222.659 | 60.979 | 60.925 | 59.816 | 0.05 | 0.18 | 0.51 | 0.62 |
| nominal | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 270.416 | 270.417 | 266.500 | 153.469 | 153.389 | 152.005 | 0.00 | 0.10 | 0.49 | 0.30 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 81.474 | 81.469 | 80.761 | 22.066 | 22.050 | 21.640 | 0.01 | 0.08 | 0.29 | 0.34 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 670.729 | 670.654 | 658.204 | 854.423 | 854.376 | 834.995 | 0.02 | 0.01 | 0.63 | 0.77 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 235.752 | 235.812 | 234.772 | 41.824 | 41.763 | 41.152 | 0.05 | 0.29 | 0.15 | 0.49 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 846.085 | 846.046 | 833.738 | 855.670 | 855.629 | 836.179 | 0.01 | 0.01 | 0.49 | 0.78 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 187.879 | 187.902 | 186.288 | 93.109 | 93.069 | 90.886 | 0.02 | 0.09 | 0.29 | 0.80 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 308.974 | 308.955 | 304.213 | 309.493 | 309.431 | 302.250 | 0.01 | 0.04 | 0.52 | 0.79 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 115.930 | 115.982 | 113.718 | 23.139 | 23.104 | 22.425 | 0.09 | 0.18 | 0.66 | 0.57 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 446.426 | 446.377 | 441.725 | 391.945 | 391.838 | 390.990 | 0.02 | 0.05 | 0.35 | 0.07 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 501.010 | 501.097 | 494.788 | 49.289 | 49.142 | 48.268 | 0.03 | 0.60 | 0.43 | 0.60 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 878.450 | 878.359 | 871.000 | 400.258 | 400.141 | 398.976 | 0.02 | 0.06 | 0.28 | 0.10 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 228.290 | 228.347 | 224.674 | 60.830 | 60.775 | 59.689 | 0.05 | 0.18 | 0.54 | 0.61 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 273.070 | 273.073 | 268.874 | 153.496 | 153.420 | 152.038 | 0.00 | 0.10 | 0.52 | 0.30 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 81.477 | 81.472 | 80.766 | 22.070 | 22.050 | 21.640 | 0.01 | 0.10 | 0.29 | 0.34 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 670.730 | 670.656 | 658.208 | 854.422 | 854.375 | 834.996 | 0.02 | 0.01 | 0.63 | 0.77 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 235.760 | 235.820 | 234.786 | 41.823 | 41.762 | 41.151 | 0.05 | 0.29 | 0.15 | 0.49 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 846.090 | 846.051 | 833.750 | 855.670 | 855.629 | 836.179 | 0.01 | 0.01 | 0.49 | 0.78 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 187.882 | 187.904 | 186.294 | 93.108 | 93.068 | 90.885 | 0.02 | 0.09 | 0.29 | 0.80 |
| nominal | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 308.975 | 308.957 | 304.217 | 309.493 | 309.431 | 302.250 | 0.01 | 0.04 | 0.52 | 0.79 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 115.929 | 115.981 | 113.718 | 23.139 | 23.104 | 22.426 | 0.09 | 0.18 | 0.66 | 0.57 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 446.430 | 446.381 | 441.734 | 391.949 | 391.841 | 390.994 | 0.02 | 0.05 | 0.35 | 0.07 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 501.005 | 501.092 | 494.786 | 49.290 | 49.143 | 48.269 | 0.03 | 0.60 | 0.42 | 0.60 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 878.453 | 878.361 | 871.009 | 400.263 | 400.147 | 398.984 | 0.02 | 0.06 | 0.28 | 0.10 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 228.289 | 228.346 | 224.674 | 60.830 | 60.776 | 59.690 | 0.05 | 0.18 | 0.54 | 0.61 |
| nominal | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 273.071 | 273.074 | 268.878 | 153.500 | 153.424 | 152.044 | 0.00 | 0.10 | 0.52 | 0.30 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 64.727 | 64.724 | 64.169 | 21.936 | 21.928 | 21.525 | 0.01 | 0.04 | 0.29 | 0.34 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 654.025 | 653.945 | 641.652 | 854.403 | 854.380 | 834.996 | 0.02 | 0.01 | 0.64 | 0.77 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 157.601 | 157.658 | 157.298 | 47.578 | 47.521 | 46.434 | 0.07 | 0.24 | 0.08 | 0.78 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 771.196 | 771.141 | 759.238 | 857.460 | 857.437 | 837.891 | 0.01 | 0.01 | 0.52 | 0.78 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 166.886 | 166.882 | 165.463 | 93.634 | 93.622 | 91.438 | 0.00 | 0.03 | 0.29 | 0.80 |
| nominal | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 291.228 | 291.215 | 286.569 | 309.523 | 309.431 | 302.248 | 0.01 | 0.06 | 0.54 | 0.79 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 96.316 | 96.351 | 93.624 | 21.621 | 21.592 | 20.891 | 0.07 | 0.15 | 0.97 | 0.58 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 425.605 | 425.497 | 420.363 | 391.831 | 391.743 | 390.910 | 0.05 | 0.05 | 0.41 | 0.07 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 429.565 | 429.590 | 423.445 | 44.532 | 44.467 | 43.320 | 0.01 | 0.30 | 0.48 | 0.88 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 805.468 | 805.384 | 797.421 | 400.544 | 400.429 | 399.233 | 0.02 | 0.06 | 0.33 | 0.10 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 198.855 | 198.860 | 194.959 | 59.813 | 59.766 | 58.701 | 0.01 | 0.16 | 0.67 | 0.60 |
| nominal | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 248.050 | 248.019 | 243.309 | 153.138 | 153.043 | 151.679 | 0.02 | 0.12 | 0.65 | 0.30 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 94.699 | 94.766 | 92.965 | 22.951 | 22.914 | 22.225 | 0.14 | 0.19 | 0.65 | 0.57 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 424.760 | 424.677 | 420.541 | 391.932 | 391.838 | 390.992 | 0.04 | 0.05 | 0.33 | 0.07 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 183.414 | 183.456 | 179.582 | 21.461 | 21.433 | 20.811 | 0.05 | 0.14 | 0.72 | 0.52 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 513.009 | 512.959 | 506.860 | 391.354 | 391.288 | 390.452 | 0.02 | 0.03 | 0.40 | 0.07 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 189.248 | 189.296 | 186.268 | 60.031 | 59.979 | 58.889 | 0.05 | 0.17 | 0.54 | 0.62 |
| nominal | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 248.573 | 248.588 | 245.007 | 153.494 | 153.396 | 152.016 | 0.01 | 0.13 | 0.49 | 0.30 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 100.270 | 100.260 | 98.106 | 22.418 | 22.400 | 21.949 | 0.02 | 0.09 | 0.73 | 0.38 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 689.823 | 689.731 | 675.804 | 854.409 | 854.380 | 834.995 | 0.03 | 0.01 | 0.69 | 0.77 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 423.782 | 423.839 | 417.259 | 23.980 | 23.949 | 23.413 | 0.03 | 0.16 | 0.53 | 0.45 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 1014.407 | 1014.430 | 996.192 | 853.798 | 853.778 | 834.468 | 0.00 | 0.00 | 0.61 | 0.77 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 221.753 | 221.744 | 217.781 | 93.308 | 93.267 | 91.048 | 0.01 | 0.09 | 0.61 | 0.81 |
| nominal | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 330.297 | 330.275 | 323.909 | 309.516 | 309.470 | 302.290 | 0.01 | 0.03 | 0.66 | 0.79 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 22.097 | 22.096 | 21.976 | 17.618 | 17.616 | 17.629 | 0.00 | 0.01 | 0.10 | 0.01 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 513.401 | 513.333 | 513.946 | 672.721 | 672.660 | 673.820 | 0.03 | 0.02 | 0.04 | 0.06 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 35.162 | 35.230 | 33.580 | 148.981 | 148.788 | 150.674 | 0.34 | 0.26 | 1.37 | 0.42 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1032.449 | 1032.473 | 1034.582 | 832.306 | 832.192 | 833.171 | 0.00 | 0.03 | 0.07 | 0.04 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 115.426 | 115.464 | 115.600 | 87.023 | 86.955 | 87.146 | 0.07 | 0.16 | 0.04 | 0.07 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 209.626 | 209.629 | 209.797 | 246.411 | 246.308 | 246.788 | 0.00 | 0.08 | 0.03 | 0.06 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 23.966 | 23.963 | 23.441 | 20.796 | 20.791 | 20.357 | 0.01 | 0.03 | 0.44 | 0.36 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 606.292 | 606.197 | 593.774 | 858.167 | 858.137 | 838.906 | 0.03 | 0.01 | 0.70 | 0.76 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 253.376 | 253.408 | 250.405 | 167.821 | 167.658 | 166.700 | 0.03 | 0.19 | 0.40 | 0.19 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1294.162 | 1294.171 | 1275.599 | 949.776 | 949.705 | 932.339 | 0.00 | 0.02 | 0.49 | 0.62 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 141.037 | 141.073 | 138.833 | 101.205 | 101.160 | 99.263 | 0.05 | 0.09 | 0.54 | 0.64 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 248.886 | 248.886 | 244.019 | 313.286 | 313.177 | 306.134 | 0.00 | 0.07 | 0.66 | 0.77 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 27.840 | 27.834 | 27.809 | 17.633 | 17.630 | 17.645 | 0.03 | 0.01 | 0.02 | 0.01 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 518.928 | 518.869 | 519.572 | 672.728 | 672.660 | 673.819 | 0.02 | 0.02 | 0.05 | 0.06 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 40.132 | 40.232 | 39.475 | 147.426 | 147.234 | 149.253 | 0.50 | 0.26 | 0.63 | 0.45 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 923.242 | 923.246 | 925.495 | 775.662 | 775.536 | 776.382 | 0.00 | 0.03 | 0.08 | 0.04 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 112.725 | 112.730 | 113.038 | 82.033 | 81.967 | 82.130 | 0.01 | 0.16 | 0.09 | 0.07 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 214.384 | 214.369 | 214.671 | 246.433 | 246.309 | 246.790 | 0.01 | 0.10 | 0.05 | 0.06 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 35.085 | 35.083 | 34.484 | 30.365 | 30.346 | 29.940 | 0.01 | 0.09 | 0.50 | 0.34 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 617.463 | 617.364 | 604.944 | 868.544 | 868.506 | 849.262 | 0.03 | 0.01 | 0.68 | 0.76 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 326.662 | 326.726 | 323.814 | 180.522 | 180.351 | 178.631 | 0.04 | 0.19 | 0.30 | 0.32 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1306.328 | 1306.338 | 1287.814 | 956.835 | 956.758 | 939.372 | 0.00 | 0.02 | 0.48 | 0.62 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 152.570 | 152.614 | 150.395 | 108.804 | 108.715 | 106.784 | 0.06 | 0.16 | 0.49 | 0.60 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 259.481 | 259.484 | 254.590 | 323.329 | 323.212 | 316.163 | 0.00 | 0.07 | 0.64 | 0.74 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 13.881 | 13.882 | 13.799 | 9.228 | 9.223 | 9.182 | 0.00 | 0.02 | 0.07 | 0.03 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 304.285 | 304.191 | 304.150 | 388.581 | 388.475 | 388.451 | 0.06 | 0.05 | 0.00 | 0.00 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | -10.140 | -10.072 | -10.452 | 139.795 | 139.609 | 141.016 | 0.34 | 0.27 | 0.32 | 0.33 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 807.411 | 807.446 | 809.234 | 625.024 | 624.855 | 625.165 | 0.01 | 0.05 | 0.07 | 0.02 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 90.490 | 90.541 | 90.612 | 62.050 | 61.959 | 62.066 | 0.11 | 0.30 | 0.03 | 0.06 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 133.292 | 133.304 | 133.253 | 141.643 | 141.575 | 141.571 | 0.02 | 0.10 | 0.01 | 0.00 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 46.960 | 46.960 | 44.853 | 49.473 | 49.445 | 47.264 | 0.00 | 0.11 | 1.57 | 1.54 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1315.463 | 1315.392 | 1258.629 | 1796.958 | 1796.936 | 1723.041 | 0.01 | 0.00 | 1.50 | 1.43 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 319.228 | 319.253 | 313.557 | 184.866 | 184.714 | 182.742 | 0.02 | 0.16 | 0.61 | 0.36 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1914.965 | 1914.979 | 1858.724 | 1805.074 | 1805.038 | 1734.099 | 0.00 | 0.00 | 1.01 | 1.36 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 213.109 | 213.138 | 206.321 | 204.999 | 204.932 | 196.343 | 0.03 | 0.07 | 1.10 | 1.46 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 507.670 | 507.684 | 486.478 | 660.173 | 660.131 | 632.797 | 0.01 | 0.01 | 1.45 | 1.44 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 17.892 | 17.895 | 17.781 | 15.456 | 15.444 | 14.984 | 0.01 | 0.06 | 0.09 | 0.38 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 312.450 | 312.380 | 312.209 | 394.485 | 394.379 | 394.330 | 0.04 | 0.05 | 0.02 | 0.00 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 62.577 | 62.662 | 61.475 | 144.252 | 144.058 | 144.946 | 0.27 | 0.27 | 0.64 | 0.20 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 819.072 | 819.107 | 820.864 | 627.752 | 627.579 | 627.843 | 0.01 | 0.06 | 0.07 | 0.01 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 98.918 | 98.971 | 99.054 | 65.153 | 65.070 | 64.966 | 0.11 | 0.25 | 0.03 | 0.05 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 139.896 | 139.909 | 139.835 | 147.575 | 147.479 | 147.393 | 0.02 | 0.13 | 0.02 | 0.02 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 65.253 | 65.251 | 63.220 | 49.604 | 49.581 | 47.410 | 0.00 | 0.09 | 1.07 | 1.53 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1332.887 | 1332.796 | 1276.167 | 1796.959 | 1796.934 | 1723.041 | 0.01 | 0.00 | 1.48 | 1.43 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 320.089 | 320.191 | 318.676 | 190.353 | 190.073 | 187.915 | 0.06 | 0.29 | 0.16 | 0.38 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1850.923 | 1850.923 | 1801.936 | 1806.874 | 1806.848 | 1734.562 | 0.00 | 0.00 | 0.91 | 1.39 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 233.034 | 232.998 | 226.113 | 205.316 | 205.253 | 196.605 | 0.03 | 0.06 | 1.02 | 1.47 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 528.894 | 528.897 | 507.575 | 660.187 | 660.131 | 632.797 | 0.00 | 0.02 | 1.40 | 1.44 |
| kit_point | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 10.759 | 10.759 | 10.611 | 6.639 | 6.638 | 6.521 | 0.00 | 0.01 | 0.12 | 0.10 |
| kit_point | luprox_inv_1 | A->Y fall | - | 5 | 85 | 284.474 | 284.397 | 282.574 | 366.872 | 366.745 | 363.431 | 0.05 | 0.07 | 0.22 | 0.30 |
| kit_point | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 23.614 | 23.632 | 14.418 | 139.734 | 139.519 | 145.631 | 0.09 | 0.31 | 7.68 | 1.40 |
| kit_point | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 778.429 | 778.455 | 774.086 | 611.622 | 611.465 | 610.315 | 0.01 | 0.05 | 0.19 | 0.06 |
| kit_point | luprox_inv_1 | A->Y fall | - | 150 | 8 | 83.444 | 83.494 | 83.041 | 60.651 | 60.578 | 60.433 | 0.12 | 0.24 | 0.18 | 0.08 |
| kit_point | luprox_inv_1 | A->Y fall | - | 50 | 30 | 123.737 | 123.749 | 122.974 | 132.349 | 132.300 | 131.104 | 0.02 | 0.07 | 0.21 | 0.30 |
| kit_point | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 14.381 | 14.379 | 14.981 | 12.096 | 12.099 | 12.768 | 0.01 | 0.02 | 0.50 | 0.56 |
| kit_point | luprox_inv_1 | A->Y rise | - | 5 | 85 | 451.476 | 451.386 | 481.652 | 665.904 | 665.886 | 702.854 | 0.04 | 0.01 | 2.09 | 1.75 |
| kit_point | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 119.762 | 119.757 | 125.967 | 158.200 | 158.135 | 163.534 | 0.01 | 0.08 | 1.64 | 1.10 |
| kit_point | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1049.054 | 1049.066 | 1072.455 | 852.043 | 851.945 | 875.835 | 0.00 | 0.02 | 0.73 | 0.91 |
| kit_point | luprox_inv_1 | A->Y rise | - | 150 | 8 | 111.245 | 111.274 | 113.614 | 86.949 | 86.880 | 89.414 | 0.05 | 0.16 | 0.69 | 0.94 |
| kit_point | luprox_inv_1 | A->Y rise | - | 50 | 30 | 185.590 | 185.593 | 196.212 | 240.490 | 240.422 | 253.705 | 0.00 | 0.06 | 1.80 | 1.75 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 67.077 | 67.073 | 67.314 | 18.456 | 18.441 | 18.851 | 0.01 | 0.07 | 0.12 | 0.34 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 509.977 | 509.912 | 539.512 | 666.928 | 666.880 | 703.606 | 0.03 | 0.01 | 1.83 | 1.74 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 229.406 | 229.447 | 223.532 | 40.841 | 40.787 | 41.707 | 0.04 | 0.26 | 0.88 | 0.74 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 700.848 | 700.796 | 723.968 | 668.450 | 668.415 | 705.123 | 0.01 | 0.01 | 1.07 | 1.74 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 158.531 | 158.549 | 160.777 | 73.635 | 73.610 | 76.942 | 0.02 | 0.07 | 0.46 | 1.44 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 242.410 | 242.398 | 252.725 | 241.600 | 241.517 | 254.524 | 0.01 | 0.07 | 1.36 | 1.70 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 85.802 | 85.833 | 88.660 | 19.501 | 19.480 | 19.610 | 0.07 | 0.11 | 1.06 | 0.11 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 387.475 | 387.429 | 388.812 | 370.435 | 370.341 | 366.745 | 0.02 | 0.05 | 0.12 | 0.33 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 330.101 | 330.149 | 337.565 | 44.484 | 44.364 | 46.362 | 0.03 | 0.54 | 0.73 | 1.44 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 679.810 | 679.710 | 690.163 | 378.442 | 378.311 | 375.516 | 0.03 | 0.07 | 0.50 | 0.25 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 183.072 | 183.083 | 185.535 | 54.401 | 54.360 | 54.064 | 0.01 | 0.15 | 0.44 | 0.18 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 225.218 | 225.208 | 227.349 | 141.805 | 141.729 | 140.337 | 0.01 | 0.11 | 0.31 | 0.33 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 67.092 | 67.088 | 67.350 | 18.448 | 18.442 | 18.854 | 0.01 | 0.03 | 0.13 | 0.34 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 509.993 | 509.925 | 539.549 | 666.930 | 666.879 | 703.605 | 0.03 | 0.02 | 1.83 | 1.74 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 229.426 | 229.467 | 223.587 | 40.840 | 40.787 | 41.706 | 0.04 | 0.26 | 0.88 | 0.73 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 700.865 | 700.813 | 724.022 | 668.449 | 668.415 | 705.122 | 0.01 | 0.01 | 1.07 | 1.74 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 158.544 | 158.561 | 160.813 | 73.633 | 73.609 | 76.941 | 0.02 | 0.07 | 0.47 | 1.44 |
| kit_point | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 242.423 | 242.410 | 252.759 | 241.598 | 241.516 | 254.524 | 0.01 | 0.07 | 1.36 | 1.70 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 85.803 | 85.834 | 88.667 | 19.501 | 19.480 | 19.611 | 0.07 | 0.11 | 1.07 | 0.11 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 387.487 | 387.440 | 388.850 | 370.440 | 370.345 | 366.759 | 0.02 | 0.05 | 0.12 | 0.33 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 330.107 | 330.155 | 337.594 | 44.484 | 44.365 | 46.363 | 0.03 | 0.54 | 0.73 | 1.44 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 679.829 | 679.728 | 690.226 | 378.452 | 378.322 | 375.547 | 0.03 | 0.07 | 0.51 | 0.25 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 183.074 | 183.085 | 185.547 | 54.402 | 54.361 | 54.069 | 0.01 | 0.15 | 0.44 | 0.18 |
| kit_point | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 225.225 | 225.214 | 227.373 | 141.812 | 141.736 | 140.358 | 0.01 | 0.11 | 0.32 | 0.33 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 65.303 | 65.300 | 65.651 | 18.364 | 18.347 | 18.766 | 0.01 | 0.09 | 0.18 | 0.35 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 507.998 | 507.927 | 537.661 | 666.907 | 666.888 | 703.606 | 0.03 | 0.01 | 1.84 | 1.74 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 228.967 | 229.010 | 223.127 | 41.147 | 41.104 | 41.993 | 0.04 | 0.21 | 0.88 | 0.71 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 700.621 | 700.570 | 723.750 | 668.438 | 668.410 | 705.120 | 0.01 | 0.01 | 1.07 | 1.74 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 157.575 | 157.595 | 159.905 | 73.503 | 73.471 | 76.817 | 0.03 | 0.09 | 0.48 | 1.45 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 240.564 | 240.548 | 251.012 | 241.501 | 241.483 | 254.498 | 0.01 | 0.01 | 1.39 | 1.70 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 87.838 | 87.870 | 90.509 | 19.271 | 19.252 | 19.366 | 0.07 | 0.10 | 0.97 | 0.10 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 389.424 | 389.376 | 390.535 | 370.438 | 370.367 | 366.765 | 0.02 | 0.04 | 0.10 | 0.33 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 330.981 | 331.031 | 338.491 | 43.932 | 43.794 | 45.800 | 0.03 | 0.63 | 0.73 | 1.46 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 680.156 | 680.050 | 690.529 | 378.498 | 378.342 | 375.531 | 0.03 | 0.08 | 0.51 | 0.25 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 184.314 | 184.326 | 186.692 | 54.328 | 54.291 | 53.984 | 0.01 | 0.13 | 0.42 | 0.19 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 227.042 | 227.032 | 228.977 | 141.844 | 141.777 | 140.366 | 0.01 | 0.09 | 0.28 | 0.34 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 65.310 | 65.307 | 65.672 | 18.363 | 18.347 | 18.769 | 0.01 | 0.08 | 0.19 | 0.35 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 508.006 | 507.934 | 537.684 | 666.908 | 666.888 | 703.606 | 0.03 | 0.01 | 1.84 | 1.74 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 228.985 | 229.028 | 223.178 | 41.147 | 41.103 | 41.992 | 0.04 | 0.21 | 0.87 | 0.71 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 700.637 | 700.586 | 723.801 | 668.438 | 668.410 | 705.119 | 0.01 | 0.01 | 1.07 | 1.74 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 157.584 | 157.604 | 159.935 | 73.503 | 73.471 | 76.818 | 0.03 | 0.09 | 0.49 | 1.45 |
| kit_point | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 240.572 | 240.555 | 251.036 | 241.503 | 241.483 | 254.498 | 0.01 | 0.02 | 1.39 | 1.70 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 87.840 | 87.873 | 90.521 | 19.272 | 19.252 | 19.368 | 0.07 | 0.10 | 0.98 | 0.10 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 389.438 | 389.390 | 390.578 | 370.444 | 370.372 | 366.778 | 0.02 | 0.04 | 0.10 | 0.33 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 330.987 | 331.036 | 338.521 | 43.933 | 43.795 | 45.801 | 0.03 | 0.63 | 0.74 | 1.46 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 680.176 | 680.069 | 690.594 | 378.509 | 378.353 | 375.562 | 0.03 | 0.08 | 0.51 | 0.25 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 184.317 | 184.329 | 186.708 | 54.329 | 54.293 | 53.989 | 0.01 | 0.13 | 0.42 | 0.19 |
| kit_point | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 227.051 | 227.041 | 229.007 | 141.852 | 141.785 | 140.388 | 0.01 | 0.09 | 0.29 | 0.33 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 50.549 | 50.546 | 51.094 | 18.140 | 18.130 | 18.571 | 0.01 | 0.05 | 0.36 | 0.37 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 493.243 | 493.168 | 523.122 | 666.930 | 666.888 | 703.606 | 0.03 | 0.01 | 1.91 | 1.74 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 157.910 | 157.943 | 152.724 | 45.808 | 45.768 | 46.355 | 0.04 | 0.17 | 1.14 | 0.42 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 636.119 | 636.045 | 659.953 | 670.397 | 670.355 | 707.141 | 0.02 | 0.01 | 1.21 | 1.73 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 137.142 | 137.140 | 139.995 | 74.337 | 74.294 | 77.571 | 0.00 | 0.12 | 0.68 | 1.41 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 224.720 | 224.706 | 235.446 | 241.541 | 241.482 | 254.495 | 0.01 | 0.05 | 1.52 | 1.70 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 71.799 | 71.816 | 73.308 | 18.345 | 18.328 | 18.196 | 0.05 | 0.09 | 0.68 | 0.11 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 372.732 | 372.672 | 372.513 | 370.385 | 370.323 | 366.732 | 0.03 | 0.03 | 0.01 | 0.33 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 282.986 | 283.016 | 286.709 | 42.184 | 42.129 | 42.031 | 0.02 | 0.26 | 0.43 | 0.08 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 626.671 | 626.565 | 632.521 | 377.997 | 377.830 | 374.768 | 0.03 | 0.09 | 0.31 | 0.27 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 160.704 | 160.700 | 161.399 | 54.040 | 53.998 | 53.552 | 0.01 | 0.16 | 0.14 | 0.28 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 206.868 | 206.833 | 207.139 | 141.586 | 141.534 | 140.120 | 0.03 | 0.07 | 0.05 | 0.34 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 74.986 | 75.019 | 75.795 | 19.162 | 19.142 | 19.223 | 0.09 | 0.10 | 0.34 | 0.07 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 376.346 | 376.267 | 375.572 | 370.465 | 370.372 | 366.778 | 0.04 | 0.05 | 0.06 | 0.33 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 185.733 | 185.768 | 179.211 | 19.205 | 19.171 | 19.211 | 0.04 | 0.17 | 1.22 | 0.03 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 490.506 | 490.451 | 483.196 | 372.412 | 372.326 | 369.422 | 0.02 | 0.05 | 0.50 | 0.26 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 158.823 | 158.851 | 159.334 | 53.246 | 53.209 | 52.869 | 0.03 | 0.14 | 0.10 | 0.21 |
| kit_point | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 212.629 | 212.622 | 213.001 | 141.829 | 141.765 | 140.362 | 0.01 | 0.09 | 0.06 | 0.33 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 72.906 | 72.900 | 74.780 | 18.689 | 18.679 | 19.108 | 0.02 | 0.05 | 0.84 | 0.36 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 515.799 | 515.765 | 546.985 | 666.901 | 666.888 | 703.606 | 0.01 | 0.00 | 1.90 | 1.74 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 266.009 | 266.044 | 271.935 | 21.759 | 21.725 | 22.229 | 0.03 | 0.17 | 0.72 | 0.42 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 711.011 | 711.011 | 746.226 | 666.546 | 666.524 | 703.255 | 0.00 | 0.01 | 1.57 | 1.74 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 168.626 | 168.617 | 172.552 | 73.375 | 73.353 | 76.714 | 0.01 | 0.06 | 0.76 | 1.46 |
| kit_point | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 249.579 | 249.565 | 261.112 | 241.580 | 241.524 | 254.528 | 0.01 | 0.05 | 1.47 | 1.70 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 19.647 | 19.646 | 19.375 | 16.020 | 16.014 | 15.872 | 0.00 | 0.03 | 0.23 | 0.12 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 474.603 | 474.536 | 472.183 | 623.771 | 623.698 | 620.349 | 0.03 | 0.02 | 0.17 | 0.18 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 76.510 | 76.537 | 66.256 | 160.124 | 159.934 | 166.539 | 0.07 | 0.24 | 5.17 | 1.32 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 991.592 | 991.613 | 987.421 | 795.197 | 795.093 | 794.216 | 0.00 | 0.03 | 0.14 | 0.04 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 109.768 | 109.801 | 109.345 | 83.047 | 82.962 | 82.822 | 0.06 | 0.20 | 0.14 | 0.06 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 194.527 | 194.527 | 193.495 | 228.293 | 228.149 | 226.950 | 0.00 | 0.13 | 0.18 | 0.18 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 17.450 | 17.448 | 18.331 | 16.160 | 16.157 | 17.002 | 0.01 | 0.01 | 0.74 | 0.70 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 454.431 | 454.356 | 484.849 | 669.891 | 669.873 | 707.063 | 0.03 | 0.01 | 2.10 | 1.75 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 125.081 | 125.081 | 131.325 | 180.201 | 180.095 | 186.462 | 0.00 | 0.12 | 1.58 | 1.14 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1051.053 | 1051.066 | 1074.361 | 855.934 | 855.843 | 880.093 | 0.00 | 0.02 | 0.72 | 0.92 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 114.356 | 114.381 | 116.848 | 89.677 | 89.613 | 92.385 | 0.04 | 0.14 | 0.70 | 1.00 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 188.826 | 188.822 | 199.705 | 244.430 | 244.410 | 257.915 | 0.00 | 0.02 | 1.82 | 1.75 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 24.872 | 24.866 | 24.583 | 16.033 | 16.027 | 15.891 | 0.03 | 0.03 | 0.24 | 0.11 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 479.604 | 479.554 | 477.202 | 623.779 | 623.698 | 620.350 | 0.02 | 0.03 | 0.16 | 0.18 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 82.077 | 82.162 | 72.662 | 151.337 | 151.128 | 156.601 | 0.20 | 0.28 | 4.36 | 1.16 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 913.225 | 913.230 | 906.762 | 734.367 | 734.246 | 731.077 | 0.00 | 0.03 | 0.24 | 0.14 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 108.857 | 108.864 | 108.240 | 77.195 | 77.132 | 76.755 | 0.01 | 0.16 | 0.19 | 0.16 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 199.135 | 199.124 | 198.042 | 228.251 | 228.151 | 226.951 | 0.01 | 0.09 | 0.18 | 0.18 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 24.804 | 24.802 | 26.354 | 22.902 | 22.896 | 24.234 | 0.01 | 0.03 | 1.29 | 1.11 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 462.085 | 461.990 | 493.118 | 677.053 | 677.026 | 714.792 | 0.04 | 0.01 | 2.10 | 1.76 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 181.033 | 181.058 | 188.694 | 176.859 | 176.714 | 181.951 | 0.03 | 0.16 | 1.35 | 0.96 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1061.171 | 1061.186 | 1084.995 | 859.349 | 859.253 | 884.001 | 0.00 | 0.02 | 0.73 | 0.93 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 122.733 | 122.760 | 125.701 | 93.482 | 93.396 | 96.736 | 0.04 | 0.18 | 0.78 | 1.15 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 196.129 | 196.132 | 207.624 | 251.398 | 251.332 | 265.393 | 0.00 | 0.05 | 1.85 | 1.77 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 12.613 | 12.613 | 12.408 | 8.682 | 8.679 | 8.554 | 0.00 | 0.01 | 0.17 | 0.10 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 286.195 | 286.112 | 284.256 | 368.927 | 368.799 | 365.462 | 0.06 | 0.07 | 0.22 | 0.30 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 24.210 | 24.240 | 16.168 | 150.739 | 150.542 | 154.711 | 0.15 | 0.26 | 6.73 | 0.90 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 781.140 | 781.158 | 776.880 | 612.829 | 612.671 | 611.411 | 0.00 | 0.05 | 0.18 | 0.07 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 86.592 | 86.639 | 86.085 | 61.403 | 61.326 | 61.246 | 0.11 | 0.25 | 0.21 | 0.04 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 125.936 | 125.946 | 125.080 | 134.432 | 134.354 | 133.136 | 0.02 | 0.12 | 0.23 | 0.30 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 33.293 | 33.291 | 34.248 | 38.444 | 38.438 | 38.931 | 0.01 | 0.03 | 0.80 | 0.41 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 974.013 | 973.947 | 1010.097 | 1385.697 | 1385.680 | 1427.899 | 0.01 | 0.00 | 1.19 | 0.99 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 195.327 | 195.324 | 199.909 | 183.609 | 183.529 | 188.274 | 0.00 | 0.09 | 0.76 | 0.84 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1502.226 | 1502.229 | 1530.274 | 1445.944 | 1445.905 | 1483.684 | 0.00 | 0.01 | 0.61 | 0.85 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 165.269 | 165.283 | 168.262 | 161.953 | 161.840 | 165.620 | 0.02 | 0.14 | 0.59 | 0.76 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 377.258 | 377.248 | 390.086 | 509.237 | 509.178 | 524.203 | 0.01 | 0.02 | 1.10 | 0.96 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 16.682 | 16.681 | 16.105 | 14.713 | 14.708 | 13.988 | 0.01 | 0.02 | 0.48 | 0.60 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 293.388 | 293.319 | 291.245 | 374.647 | 374.511 | 370.949 | 0.05 | 0.07 | 0.24 | 0.32 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 88.027 | 88.105 | 77.336 | 150.691 | 150.464 | 151.875 | 0.18 | 0.30 | 4.64 | 0.31 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 791.952 | 791.976 | 787.469 | 615.784 | 615.633 | 614.140 | 0.01 | 0.05 | 0.19 | 0.08 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 94.732 | 94.781 | 94.028 | 64.597 | 64.516 | 64.092 | 0.10 | 0.25 | 0.27 | 0.22 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 131.915 | 131.927 | 130.921 | 140.107 | 140.031 | 138.557 | 0.02 | 0.11 | 0.26 | 0.35 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 46.656 | 46.652 | 48.645 | 38.613 | 38.601 | 39.120 | 0.02 | 0.06 | 1.37 | 0.43 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 986.737 | 986.650 | 1023.769 | 1385.706 | 1385.672 | 1427.899 | 0.02 | 0.00 | 1.21 | 0.99 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 201.151 | 201.182 | 213.673 | 184.401 | 184.174 | 186.427 | 0.03 | 0.25 | 1.95 | 0.40 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1443.336 | 1443.324 | 1490.615 | 1425.284 | 1425.235 | 1464.046 | 0.00 | 0.01 | 1.06 | 0.88 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 177.376 | 177.337 | 182.835 | 160.482 | 160.390 | 164.161 | 0.04 | 0.12 | 1.00 | 0.77 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 392.817 | 392.794 | 406.976 | 509.246 | 509.178 | 524.203 | 0.01 | 0.03 | 1.16 | 0.96 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 17.660 | 17.660 | 17.490 | 10.708 | 10.709 | 10.620 | 0.00 | 0.00 | 0.14 | 0.07 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 5 | 85 | 438.367 | 438.280 | 438.333 | 575.301 | 575.221 | 575.021 | 0.04 | 0.03 | 0.00 | 0.01 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 73.298 | 73.381 | 63.692 | 131.701 | 131.532 | 131.599 | 0.23 | 0.26 | 5.07 | 0.02 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 1030.952 | 1030.977 | 1028.710 | 740.244 | 740.111 | 742.103 | 0.00 | 0.04 | 0.07 | 0.09 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 150 | 8 | 112.289 | 112.336 | 112.080 | 73.016 | 72.933 | 73.128 | 0.08 | 0.23 | 0.08 | 0.09 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 50 | 30 | 183.279 | 183.280 | 183.165 | 207.839 | 207.713 | 207.638 | 0.00 | 0.12 | 0.02 | 0.01 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 25.073 | 25.072 | 26.684 | 19.525 | 19.519 | 20.614 | 0.00 | 0.03 | 1.34 | 0.91 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 5 | 85 | 721.962 | 721.865 | 773.820 | 1027.714 | 1027.683 | 1075.748 | 0.03 | 0.01 | 2.24 | 1.49 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 211.759 | 211.818 | 228.541 | 151.560 | 151.393 | 149.819 | 0.06 | 0.22 | 2.44 | 0.35 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1395.001 | 1395.010 | 1443.061 | 1095.072 | 1095.005 | 1130.539 | 0.00 | 0.01 | 1.11 | 1.05 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 150 | 8 | 150.890 | 150.928 | 156.335 | 113.367 | 113.294 | 117.462 | 0.05 | 0.13 | 1.15 | 1.18 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 50 | 30 | 289.505 | 289.498 | 308.585 | 371.706 | 371.611 | 389.012 | 0.01 | 0.05 | 2.06 | 1.49 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 127.675 | 127.679 | 128.483 | 30.934 | 30.915 | 31.523 | 0.01 | 0.09 | 0.21 | 0.51 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 840.367 | 840.278 | 891.124 | 1029.895 | 1029.865 | 1077.726 | 0.02 | 0.01 | 1.90 | 1.48 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 386.333 | 386.396 | 380.087 | 47.968 | 47.891 | 48.286 | 0.03 | 0.32 | 0.55 | 0.27 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 1122.092 | 1122.033 | 1165.476 | 1031.458 | 1031.436 | 1079.174 | 0.01 | 0.00 | 1.24 | 1.47 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 256.689 | 256.691 | 261.301 | 116.409 | 116.352 | 120.877 | 0.00 | 0.10 | 0.59 | 1.25 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 404.773 | 404.740 | 422.701 | 374.327 | 374.254 | 391.337 | 0.02 | 0.04 | 1.42 | 1.46 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 159.546 | 159.624 | 163.875 | 31.255 | 31.203 | 31.171 | 0.10 | 0.26 | 0.86 | 0.03 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 634.263 | 634.237 | 637.318 | 581.982 | 581.925 | 581.139 | 0.01 | 0.02 | 0.16 | 0.05 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 554.603 | 554.718 | 573.494 | 48.637 | 48.463 | 48.668 | 0.04 | 0.72 | 1.09 | 0.14 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 1069.653 | 1069.563 | 1086.892 | 589.664 | 589.578 | 588.258 | 0.02 | 0.03 | 0.53 | 0.07 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 290.524 | 290.604 | 294.189 | 87.161 | 87.089 | 86.557 | 0.05 | 0.17 | 0.41 | 0.20 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 374.889 | 374.880 | 378.080 | 225.482 | 225.347 | 224.388 | 0.01 | 0.12 | 0.28 | 0.14 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 127.716 | 127.719 | 128.518 | 30.937 | 30.915 | 31.521 | 0.01 | 0.11 | 0.21 | 0.51 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 840.395 | 840.306 | 891.144 | 1029.896 | 1029.871 | 1077.726 | 0.02 | 0.00 | 1.90 | 1.48 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 386.393 | 386.456 | 380.140 | 47.965 | 47.887 | 48.282 | 0.03 | 0.32 | 0.55 | 0.27 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 1122.133 | 1122.074 | 1165.508 | 1031.458 | 1031.436 | 1079.174 | 0.01 | 0.00 | 1.24 | 1.47 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 256.715 | 256.716 | 261.319 | 116.398 | 116.342 | 120.866 | 0.00 | 0.10 | 0.59 | 1.25 |
| slow_hot | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 404.801 | 404.767 | 422.720 | 374.324 | 374.252 | 391.336 | 0.02 | 0.04 | 1.42 | 1.46 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 159.539 | 159.616 | 163.865 | 31.252 | 31.201 | 31.169 | 0.10 | 0.25 | 0.86 | 0.03 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 634.285 | 634.260 | 637.334 | 581.992 | 581.935 | 581.146 | 0.01 | 0.02 | 0.16 | 0.05 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 554.583 | 554.698 | 573.461 | 48.639 | 48.465 | 48.671 | 0.04 | 0.72 | 1.09 | 0.14 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 1069.678 | 1069.588 | 1086.901 | 589.687 | 589.601 | 588.277 | 0.02 | 0.03 | 0.53 | 0.08 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 290.517 | 290.596 | 294.177 | 87.165 | 87.093 | 86.560 | 0.05 | 0.17 | 0.41 | 0.20 |
| slow_hot | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 374.899 | 374.890 | 378.086 | 225.508 | 225.373 | 224.411 | 0.01 | 0.12 | 0.28 | 0.14 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 123.848 | 123.851 | 124.798 | 30.846 | 30.812 | 31.433 | 0.01 | 0.17 | 0.25 | 0.52 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 836.042 | 835.955 | 886.964 | 1029.892 | 1029.853 | 1077.731 | 0.02 | 0.01 | 1.92 | 1.48 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 385.953 | 386.018 | 379.771 | 48.430 | 48.363 | 48.724 | 0.03 | 0.28 | 0.55 | 0.25 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 1121.647 | 1121.596 | 1165.090 | 1031.455 | 1031.427 | 1079.168 | 0.01 | 0.01 | 1.24 | 1.47 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 253.469 | 253.472 | 258.228 | 116.051 | 115.994 | 120.537 | 0.00 | 0.10 | 0.61 | 1.26 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 400.535 | 400.497 | 418.631 | 374.211 | 374.140 | 391.244 | 0.02 | 0.04 | 1.44 | 1.46 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 163.660 | 163.735 | 167.683 | 30.940 | 30.898 | 30.855 | 0.09 | 0.21 | 0.78 | 0.04 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 638.365 | 638.340 | 641.094 | 582.087 | 582.030 | 581.235 | 0.01 | 0.02 | 0.14 | 0.05 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 556.081 | 556.187 | 575.015 | 47.847 | 47.684 | 47.889 | 0.04 | 0.68 | 1.09 | 0.14 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 1070.543 | 1070.452 | 1087.799 | 589.758 | 589.690 | 588.361 | 0.02 | 0.02 | 0.53 | 0.08 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 293.973 | 294.052 | 297.442 | 87.109 | 87.030 | 86.497 | 0.05 | 0.18 | 0.38 | 0.21 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 378.845 | 378.836 | 381.732 | 225.643 | 225.523 | 224.558 | 0.00 | 0.11 | 0.25 | 0.14 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 123.865 | 123.868 | 124.812 | 30.846 | 30.812 | 31.433 | 0.00 | 0.17 | 0.25 | 0.52 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 836.053 | 835.965 | 886.971 | 1029.891 | 1029.852 | 1077.731 | 0.02 | 0.01 | 1.92 | 1.48 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 386.003 | 386.068 | 379.815 | 48.427 | 48.359 | 48.720 | 0.03 | 0.28 | 0.55 | 0.25 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 1121.683 | 1121.631 | 1165.116 | 1031.455 | 1031.428 | 1079.169 | 0.01 | 0.01 | 1.24 | 1.47 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 253.483 | 253.486 | 258.237 | 116.045 | 115.989 | 120.530 | 0.00 | 0.10 | 0.61 | 1.26 |
| slow_hot | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 400.545 | 400.507 | 418.637 | 374.211 | 374.139 | 391.244 | 0.02 | 0.04 | 1.44 | 1.46 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 163.653 | 163.729 | 167.672 | 30.951 | 30.899 | 30.856 | 0.09 | 0.26 | 0.78 | 0.04 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 638.397 | 638.372 | 641.117 | 582.097 | 582.040 | 581.242 | 0.01 | 0.02 | 0.14 | 0.05 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 556.055 | 556.162 | 574.976 | 47.850 | 47.687 | 47.893 | 0.04 | 0.68 | 1.09 | 0.14 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 1070.567 | 1070.476 | 1087.807 | 589.782 | 589.714 | 588.381 | 0.02 | 0.02 | 0.53 | 0.08 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 293.969 | 294.047 | 297.432 | 87.116 | 87.037 | 86.504 | 0.05 | 0.18 | 0.38 | 0.21 |
| slow_hot | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 378.863 | 378.854 | 381.744 | 225.672 | 225.551 | 224.585 | 0.00 | 0.11 | 0.25 | 0.14 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 99.422 | 99.425 | 100.279 | 30.604 | 30.573 | 31.218 | 0.01 | 0.16 | 0.28 | 0.54 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 811.662 | 811.566 | 862.487 | 1029.893 | 1029.872 | 1077.731 | 0.02 | 0.00 | 1.97 | 1.48 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 297.989 | 298.060 | 291.152 | 56.900 | 56.804 | 56.164 | 0.05 | 0.34 | 0.79 | 0.38 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 1039.595 | 1039.513 | 1081.349 | 1034.105 | 1034.074 | 1081.766 | 0.02 | 0.01 | 1.29 | 1.47 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 224.594 | 224.584 | 229.274 | 116.006 | 115.992 | 120.539 | 0.01 | 0.02 | 0.68 | 1.26 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 374.582 | 374.531 | 392.577 | 374.159 | 374.130 | 391.236 | 0.03 | 0.02 | 1.53 | 1.46 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 137.049 | 137.092 | 137.717 | 29.867 | 29.822 | 29.597 | 0.06 | 0.22 | 0.15 | 0.19 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 610.860 | 610.751 | 610.025 | 581.937 | 581.896 | 581.104 | 0.04 | 0.01 | 0.04 | 0.05 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 468.205 | 468.275 | 481.315 | 53.618 | 53.501 | 52.865 | 0.03 | 0.44 | 0.90 | 0.40 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 984.066 | 984.008 | 995.884 | 593.403 | 593.315 | 592.043 | 0.01 | 0.03 | 0.40 | 0.07 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 255.833 | 255.834 | 256.593 | 86.157 | 86.090 | 85.499 | 0.00 | 0.15 | 0.10 | 0.23 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 346.658 | 346.605 | 346.286 | 225.201 | 225.088 | 224.110 | 0.03 | 0.10 | 0.03 | 0.15 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 140.705 | 140.782 | 140.153 | 30.835 | 30.792 | 30.709 | 0.11 | 0.21 | 0.15 | 0.07 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 615.038 | 614.958 | 613.129 | 582.091 | 582.040 | 581.239 | 0.03 | 0.02 | 0.10 | 0.05 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 333.133 | 333.166 | 323.133 | 29.517 | 29.472 | 29.222 | 0.02 | 0.22 | 1.03 | 0.21 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 806.601 | 806.545 | 795.056 | 580.461 | 580.438 | 579.683 | 0.01 | 0.01 | 0.48 | 0.04 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 262.142 | 262.188 | 260.553 | 86.814 | 86.745 | 86.176 | 0.03 | 0.16 | 0.21 | 0.22 |
| slow_hot | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 354.856 | 354.852 | 353.247 | 225.660 | 225.551 | 224.575 | 0.00 | 0.10 | 0.15 | 0.14 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 144.400 | 144.391 | 147.671 | 31.194 | 31.158 | 31.754 | 0.01 | 0.18 | 0.74 | 0.50 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 857.063 | 856.958 | 910.246 | 1029.898 | 1029.873 | 1077.732 | 0.02 | 0.00 | 1.95 | 1.48 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 465.626 | 465.687 | 481.239 | 31.903 | 31.864 | 32.423 | 0.03 | 0.19 | 1.08 | 0.47 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 1178.478 | 1178.489 | 1244.071 | 1029.016 | 1029.001 | 1077.001 | 0.00 | 0.00 | 1.76 | 1.49 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 281.775 | 281.765 | 288.744 | 116.482 | 116.452 | 120.964 | 0.01 | 0.05 | 0.81 | 1.24 |
| slow_hot | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 421.849 | 421.802 | 441.842 | 374.340 | 374.274 | 391.355 | 0.02 | 0.04 | 1.51 | 1.45 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 36.141 | 36.141 | 35.616 | 29.098 | 29.084 | 29.005 | 0.00 | 0.07 | 0.44 | 0.07 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 809.746 | 809.678 | 806.339 | 1076.408 | 1076.372 | 1072.942 | 0.02 | 0.01 | 0.14 | 0.11 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 145.810 | 145.883 | 134.946 | 165.732 | 165.554 | 165.772 | 0.10 | 0.22 | 2.70 | 0.04 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1367.531 | 1367.540 | 1361.803 | 1147.256 | 1147.201 | 1145.406 | 0.00 | 0.01 | 0.14 | 0.05 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 155.623 | 155.654 | 154.813 | 125.090 | 124.987 | 124.852 | 0.04 | 0.16 | 0.18 | 0.04 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 322.776 | 322.771 | 321.215 | 394.881 | 394.786 | 393.621 | 0.00 | 0.05 | 0.16 | 0.10 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 30.212 | 30.209 | 32.268 | 25.889 | 25.876 | 27.184 | 0.02 | 0.06 | 1.72 | 1.09 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 726.738 | 726.626 | 778.966 | 1033.978 | 1033.953 | 1082.289 | 0.03 | 0.00 | 2.24 | 1.49 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 230.706 | 230.761 | 248.942 | 179.803 | 179.655 | 177.327 | 0.05 | 0.16 | 2.43 | 0.44 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1399.627 | 1399.640 | 1448.185 | 1100.096 | 1100.034 | 1135.881 | 0.00 | 0.01 | 1.12 | 1.05 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 156.044 | 156.083 | 161.953 | 118.629 | 118.536 | 123.079 | 0.05 | 0.16 | 1.21 | 1.23 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 295.109 | 295.088 | 314.691 | 377.953 | 377.882 | 395.554 | 0.01 | 0.04 | 2.08 | 1.49 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 44.913 | 44.907 | 44.554 | 29.108 | 29.098 | 29.023 | 0.03 | 0.05 | 0.26 | 0.06 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 818.188 | 818.104 | 814.950 | 1076.416 | 1076.372 | 1072.942 | 0.02 | 0.01 | 0.13 | 0.11 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 140.731 | 140.821 | 132.516 | 162.671 | 162.434 | 163.808 | 0.13 | 0.29 | 2.09 | 0.28 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1253.009 | 1253.005 | 1249.701 | 1127.930 | 1127.857 | 1125.547 | 0.00 | 0.01 | 0.09 | 0.07 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 157.847 | 157.821 | 157.418 | 124.190 | 124.119 | 123.914 | 0.03 | 0.12 | 0.09 | 0.06 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 331.947 | 331.926 | 330.611 | 394.898 | 394.786 | 393.621 | 0.01 | 0.06 | 0.13 | 0.10 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 43.842 | 43.839 | 47.375 | 38.115 | 38.092 | 40.439 | 0.01 | 0.12 | 2.49 | 1.93 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 741.526 | 741.499 | 795.369 | 1046.997 | 1046.977 | 1096.493 | 0.01 | 0.00 | 2.26 | 1.51 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 319.381 | 319.468 | 340.649 | 196.972 | 196.792 | 195.743 | 0.05 | 0.18 | 2.07 | 0.18 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1414.758 | 1414.770 | 1464.954 | 1110.055 | 1110.011 | 1147.224 | 0.00 | 0.01 | 1.14 | 1.08 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 170.228 | 170.272 | 177.763 | 129.266 | 129.167 | 135.053 | 0.05 | 0.15 | 1.40 | 1.45 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 308.412 | 308.404 | 329.391 | 390.515 | 390.457 | 409.275 | 0.01 | 0.03 | 2.12 | 1.53 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 20.497 | 20.495 | 20.299 | 13.993 | 13.986 | 13.903 | 0.01 | 0.04 | 0.16 | 0.07 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 440.984 | 440.885 | 440.935 | 578.580 | 578.497 | 578.282 | 0.04 | 0.03 | 0.00 | 0.01 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 86.232 | 86.311 | 77.833 | 149.981 | 149.838 | 150.055 | 0.18 | 0.19 | 3.63 | 0.05 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 1035.260 | 1035.287 | 1032.998 | 741.273 | 741.152 | 743.131 | 0.01 | 0.03 | 0.07 | 0.09 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 116.529 | 116.573 | 116.235 | 74.464 | 74.387 | 74.600 | 0.08 | 0.21 | 0.10 | 0.10 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 186.865 | 186.866 | 186.684 | 211.090 | 210.988 | 210.903 | 0.00 | 0.10 | 0.03 | 0.01 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 61.093 | 61.090 | 62.022 | 63.584 | 63.586 | 63.561 | 0.01 | 0.01 | 0.50 | 0.01 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1608.431 | 1608.364 | 1628.023 | 2199.427 | 2199.413 | 2210.797 | 0.01 | 0.00 | 0.40 | 0.17 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 306.081 | 306.123 | 321.148 | 203.144 | 202.943 | 201.561 | 0.03 | 0.20 | 1.56 | 0.23 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 2182.838 | 2182.854 | 2212.562 | 2199.903 | 2199.877 | 2210.852 | 0.00 | 0.00 | 0.45 | 0.17 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 248.104 | 248.125 | 251.504 | 254.078 | 253.962 | 254.851 | 0.02 | 0.09 | 0.45 | 0.12 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 618.489 | 618.494 | 626.243 | 810.109 | 810.073 | 813.913 | 0.00 | 0.01 | 0.41 | 0.16 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 28.034 | 28.033 | 27.555 | 24.504 | 24.494 | 23.942 | 0.01 | 0.05 | 0.40 | 0.46 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 454.460 | 454.386 | 454.163 | 588.772 | 588.699 | 588.358 | 0.03 | 0.02 | 0.02 | 0.02 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 178.189 | 178.278 | 169.114 | 164.157 | 163.985 | 164.130 | 0.10 | 0.21 | 1.81 | 0.03 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 1050.027 | 1050.056 | 1047.636 | 747.000 | 746.863 | 748.708 | 0.01 | 0.04 | 0.08 | 0.08 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 126.976 | 127.019 | 126.620 | 81.590 | 81.503 | 81.402 | 0.07 | 0.21 | 0.10 | 0.04 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 197.781 | 197.786 | 197.466 | 221.169 | 221.067 | 220.794 | 0.01 | 0.09 | 0.05 | 0.04 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 84.540 | 84.541 | 87.011 | 63.784 | 63.763 | 63.745 | 0.00 | 0.07 | 0.95 | 0.01 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1630.972 | 1630.884 | 1652.169 | 2199.427 | 2199.413 | 2210.797 | 0.01 | 0.00 | 0.43 | 0.17 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 295.799 | 295.870 | 312.808 | 215.841 | 215.538 | 213.236 | 0.05 | 0.28 | 1.80 | 0.36 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 2097.687 | 2097.686 | 2131.612 | 2203.623 | 2203.606 | 2213.811 | 0.00 | 0.00 | 0.53 | 0.15 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 274.448 | 274.421 | 278.875 | 254.172 | 254.069 | 254.940 | 0.02 | 0.08 | 0.53 | 0.11 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 645.333 | 645.338 | 654.225 | 810.104 | 810.073 | 813.913 | 0.00 | 0.01 | 0.45 | 0.16 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 9.297 | 9.298 | 9.100 | 5.567 | 5.566 | 5.432 | 0.00 | 0.01 | 0.17 | 0.11 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 5 | 85 | 242.828 | 242.752 | 239.927 | 309.447 | 309.308 | 304.725 | 0.06 | 0.09 | 0.39 | 0.50 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | -28.494 | -28.473 | -42.208 | 130.892 | 130.722 | 135.740 | 0.11 | 0.26 | 10.85 | 1.23 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 691.859 | 691.883 | 683.558 | 570.413 | 570.286 | 567.032 | 0.01 | 0.04 | 0.41 | 0.19 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 150 | 8 | 74.209 | 74.264 | 73.365 | 56.471 | 56.403 | 56.084 | 0.15 | 0.24 | 0.41 | 0.19 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 50 | 30 | 107.829 | 107.839 | 106.617 | 111.614 | 111.557 | 109.907 | 0.02 | 0.10 | 0.38 | 0.50 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 14.147 | 14.146 | 14.800 | 11.710 | 11.708 | 12.373 | 0.00 | 0.01 | 0.55 | 0.55 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 5 | 85 | 450.178 | 450.090 | 484.193 | 657.739 | 657.715 | 698.431 | 0.04 | 0.01 | 2.35 | 1.94 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 172.687 | 172.678 | 185.690 | 155.024 | 154.974 | 161.697 | 0.01 | 0.06 | 2.34 | 1.39 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1096.294 | 1096.303 | 1127.327 | 823.777 | 823.680 | 847.354 | 0.00 | 0.02 | 0.92 | 0.93 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 150 | 8 | 115.521 | 115.549 | 118.636 | 83.915 | 83.843 | 86.378 | 0.05 | 0.17 | 0.87 | 0.98 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 50 | 30 | 186.260 | 186.272 | 198.396 | 237.405 | 237.314 | 251.903 | 0.01 | 0.08 | 2.04 | 1.93 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 59.240 | 59.236 | 59.174 | 16.425 | 16.416 | 16.713 | 0.01 | 0.04 | 0.04 | 0.25 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 499.183 | 499.119 | 532.142 | 658.613 | 658.572 | 699.048 | 0.03 | 0.01 | 2.07 | 1.93 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 174.736 | 174.776 | 166.065 | 38.669 | 38.627 | 39.367 | 0.04 | 0.21 | 1.75 | 0.62 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 639.280 | 639.244 | 662.692 | 659.599 | 659.577 | 699.959 | 0.01 | 0.01 | 1.18 | 1.92 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 145.599 | 145.623 | 147.624 | 71.537 | 71.502 | 75.160 | 0.03 | 0.10 | 0.45 | 1.62 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 231.975 | 231.972 | 243.209 | 238.214 | 238.191 | 252.530 | 0.00 | 0.02 | 1.54 | 1.89 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 79.807 | 79.833 | 82.541 | 17.952 | 17.932 | 18.137 | 0.07 | 0.10 | 1.09 | 0.17 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 340.595 | 340.550 | 340.665 | 313.153 | 313.096 | 308.184 | 0.03 | 0.04 | 0.01 | 0.53 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 374.818 | 374.845 | 388.113 | 48.053 | 47.959 | 51.755 | 0.01 | 0.39 | 1.14 | 2.44 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 689.682 | 689.576 | 706.210 | 322.501 | 322.293 | 318.241 | 0.03 | 0.13 | 0.79 | 0.42 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 177.393 | 177.405 | 179.915 | 47.698 | 47.667 | 47.170 | 0.01 | 0.13 | 0.46 | 0.35 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 205.416 | 205.412 | 207.042 | 121.319 | 121.270 | 119.340 | 0.00 | 0.08 | 0.26 | 0.54 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 59.243 | 59.239 | 59.181 | 16.425 | 16.417 | 16.714 | 0.01 | 0.04 | 0.03 | 0.25 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 499.185 | 499.121 | 532.149 | 658.613 | 658.572 | 699.048 | 0.03 | 0.01 | 2.07 | 1.93 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 174.739 | 174.778 | 166.073 | 38.669 | 38.627 | 39.366 | 0.04 | 0.21 | 1.75 | 0.62 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 639.283 | 639.247 | 662.701 | 659.599 | 659.577 | 699.959 | 0.01 | 0.01 | 1.18 | 1.92 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 145.601 | 145.625 | 147.630 | 71.536 | 71.501 | 75.160 | 0.03 | 0.10 | 0.45 | 1.62 |
| fast_cold | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 231.977 | 231.974 | 243.215 | 238.215 | 238.191 | 252.530 | 0.00 | 0.02 | 1.54 | 1.89 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 79.806 | 79.832 | 82.542 | 17.952 | 17.932 | 18.137 | 0.07 | 0.10 | 1.09 | 0.17 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 340.596 | 340.551 | 340.670 | 313.154 | 313.096 | 308.186 | 0.03 | 0.04 | 0.01 | 0.53 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 374.818 | 374.845 | 388.118 | 48.053 | 47.960 | 51.755 | 0.01 | 0.39 | 1.14 | 2.44 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 689.684 | 689.578 | 706.219 | 322.503 | 322.295 | 318.246 | 0.03 | 0.13 | 0.79 | 0.42 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 177.393 | 177.405 | 179.916 | 47.699 | 47.667 | 47.171 | 0.01 | 0.13 | 0.47 | 0.35 |
| fast_cold | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 205.416 | 205.412 | 207.045 | 121.320 | 121.271 | 119.342 | 0.00 | 0.08 | 0.26 | 0.54 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 57.596 | 57.593 | 57.636 | 16.320 | 16.305 | 16.613 | 0.01 | 0.08 | 0.03 | 0.26 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 497.325 | 497.263 | 530.421 | 658.600 | 658.572 | 699.048 | 0.02 | 0.01 | 2.08 | 1.93 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 174.465 | 174.506 | 165.825 | 38.939 | 38.905 | 39.614 | 0.05 | 0.17 | 1.74 | 0.59 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 639.126 | 639.088 | 662.544 | 659.606 | 659.575 | 699.958 | 0.01 | 0.01 | 1.18 | 1.92 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 144.880 | 144.905 | 146.988 | 71.383 | 71.372 | 75.050 | 0.03 | 0.03 | 0.47 | 1.63 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 230.312 | 230.312 | 241.694 | 238.264 | 238.173 | 252.518 | 0.00 | 0.08 | 1.57 | 1.89 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 81.869 | 81.901 | 84.434 | 17.653 | 17.632 | 17.812 | 0.08 | 0.10 | 1.00 | 0.15 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 342.463 | 342.416 | 342.310 | 313.208 | 313.114 | 308.195 | 0.03 | 0.06 | 0.01 | 0.53 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 376.094 | 376.127 | 389.460 | 47.408 | 47.295 | 51.221 | 0.02 | 0.48 | 1.14 | 2.55 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 690.081 | 689.971 | 706.627 | 322.497 | 322.291 | 318.219 | 0.03 | 0.13 | 0.79 | 0.43 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 178.670 | 178.686 | 181.111 | 47.568 | 47.539 | 47.032 | 0.02 | 0.12 | 0.45 | 0.36 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 207.188 | 207.185 | 208.619 | 121.334 | 121.280 | 119.330 | 0.00 | 0.09 | 0.23 | 0.54 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 57.597 | 57.592 | 57.639 | 16.320 | 16.309 | 16.614 | 0.02 | 0.06 | 0.03 | 0.25 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 497.325 | 497.264 | 530.424 | 658.600 | 658.572 | 699.048 | 0.02 | 0.01 | 2.08 | 1.93 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 174.467 | 174.508 | 165.833 | 38.939 | 38.905 | 39.614 | 0.05 | 0.17 | 1.74 | 0.59 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 639.128 | 639.090 | 662.552 | 659.606 | 659.575 | 699.958 | 0.01 | 0.01 | 1.18 | 1.92 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 144.881 | 144.906 | 146.992 | 71.383 | 71.372 | 75.050 | 0.03 | 0.03 | 0.47 | 1.63 |
| fast_cold | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 230.312 | 230.313 | 241.697 | 238.265 | 238.173 | 252.518 | 0.00 | 0.08 | 1.57 | 1.89 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 81.869 | 81.902 | 84.436 | 17.653 | 17.632 | 17.812 | 0.08 | 0.10 | 1.00 | 0.15 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 342.465 | 342.418 | 342.317 | 313.209 | 313.115 | 308.197 | 0.03 | 0.06 | 0.01 | 0.53 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 376.095 | 376.127 | 389.465 | 47.408 | 47.295 | 51.221 | 0.02 | 0.48 | 1.14 | 2.55 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 690.083 | 689.973 | 706.636 | 322.498 | 322.293 | 318.224 | 0.03 | 0.13 | 0.79 | 0.43 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 178.670 | 178.686 | 181.113 | 47.568 | 47.540 | 47.033 | 0.02 | 0.12 | 0.45 | 0.36 |
| fast_cold | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 207.189 | 207.186 | 208.623 | 121.335 | 121.281 | 119.332 | 0.00 | 0.09 | 0.23 | 0.54 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 44.661 | 44.658 | 44.920 | 16.192 | 16.188 | 16.514 | 0.01 | 0.02 | 0.19 | 0.27 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 484.405 | 484.341 | 517.736 | 658.599 | 658.572 | 699.048 | 0.03 | 0.01 | 2.15 | 1.93 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 105.959 | 105.991 | 97.476 | 43.550 | 43.509 | 43.815 | 0.06 | 0.19 | 2.91 | 0.23 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 574.773 | 574.715 | 598.103 | 660.885 | 660.844 | 701.201 | 0.02 | 0.01 | 1.30 | 1.92 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 125.978 | 125.986 | 128.661 | 72.131 | 72.116 | 75.712 | 0.01 | 0.04 | 0.69 | 1.58 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 216.557 | 216.556 | 228.261 | 238.252 | 238.172 | 252.518 | 0.00 | 0.07 | 1.71 | 1.89 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 67.359 | 67.381 | 68.747 | 16.492 | 16.478 | 16.330 | 0.06 | 0.07 | 0.66 | 0.12 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 327.109 | 327.024 | 325.537 | 313.170 | 313.065 | 308.146 | 0.05 | 0.07 | 0.15 | 0.53 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 326.274 | 326.310 | 336.829 | 39.671 | 39.613 | 39.585 | 0.02 | 0.29 | 1.04 | 0.02 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 633.566 | 633.458 | 645.469 | 321.115 | 320.934 | 316.746 | 0.03 | 0.11 | 0.62 | 0.44 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 156.381 | 156.384 | 157.240 | 47.123 | 47.084 | 46.394 | 0.00 | 0.17 | 0.18 | 0.50 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 188.414 | 188.386 | 188.106 | 121.078 | 121.019 | 119.045 | 0.03 | 0.10 | 0.05 | 0.55 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 67.769 | 67.810 | 68.371 | 17.509 | 17.486 | 17.618 | 0.12 | 0.11 | 0.27 | 0.11 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 328.075 | 328.011 | 325.920 | 313.222 | 313.114 | 308.197 | 0.04 | 0.07 | 0.21 | 0.53 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 130.774 | 130.812 | 120.663 | 17.164 | 17.134 | 17.074 | 0.06 | 0.15 | 2.80 | 0.05 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 392.519 | 392.470 | 379.816 | 313.896 | 313.780 | 309.085 | 0.02 | 0.07 | 1.11 | 0.51 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 143.347 | 143.384 | 143.253 | 46.241 | 46.218 | 45.656 | 0.05 | 0.10 | 0.03 | 0.41 |
| fast_cold | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 189.311 | 189.313 | 188.775 | 121.304 | 121.250 | 119.295 | 0.00 | 0.09 | 0.09 | 0.55 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 68.017 | 68.011 | 69.832 | 16.634 | 16.625 | 16.924 | 0.02 | 0.04 | 0.87 | 0.25 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 507.932 | 507.856 | 542.794 | 658.608 | 658.572 | 699.047 | 0.03 | 0.01 | 2.15 | 1.93 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 311.413 | 311.444 | 324.050 | 19.870 | 19.841 | 20.174 | 0.02 | 0.15 | 1.30 | 0.28 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 753.186 | 753.193 | 798.810 | 658.245 | 658.205 | 698.710 | 0.00 | 0.01 | 1.90 | 1.93 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 166.685 | 166.678 | 171.314 | 71.184 | 71.181 | 74.882 | 0.01 | 0.01 | 0.90 | 1.65 |
| fast_cold | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 243.732 | 243.725 | 256.581 | 238.274 | 238.193 | 252.533 | 0.01 | 0.07 | 1.67 | 1.89 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 16.112 | 16.112 | 15.698 | 12.754 | 12.752 | 12.473 | 0.00 | 0.01 | 0.34 | 0.23 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 388.072 | 388.005 | 381.868 | 504.133 | 504.045 | 495.334 | 0.03 | 0.03 | 0.54 | 0.59 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 15.656 | 15.686 | 0.381 | 148.650 | 148.486 | 153.605 | 0.15 | 0.22 | 12.75 | 1.11 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 870.297 | 870.322 | 860.142 | 713.121 | 712.983 | 707.745 | 0.01 | 0.04 | 0.39 | 0.25 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 96.369 | 96.412 | 95.269 | 73.538 | 73.462 | 72.920 | 0.09 | 0.21 | 0.40 | 0.25 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 161.787 | 161.790 | 159.323 | 184.348 | 184.247 | 181.077 | 0.00 | 0.11 | 0.52 | 0.58 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 17.187 | 17.185 | 18.154 | 15.636 | 15.639 | 16.506 | 0.01 | 0.02 | 0.81 | 0.72 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 453.152 | 453.083 | 487.458 | 661.615 | 661.578 | 702.541 | 0.03 | 0.01 | 2.35 | 1.94 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 183.001 | 182.995 | 196.864 | 175.401 | 175.329 | 182.699 | 0.01 | 0.08 | 2.35 | 1.34 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1098.627 | 1098.640 | 1129.716 | 827.084 | 826.988 | 850.939 | 0.00 | 0.02 | 0.92 | 0.94 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 118.414 | 118.444 | 121.656 | 86.647 | 86.568 | 89.386 | 0.05 | 0.18 | 0.88 | 1.05 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 189.472 | 189.474 | 201.893 | 241.245 | 241.176 | 256.014 | 0.00 | 0.06 | 2.05 | 1.93 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 20.427 | 20.422 | 19.979 | 12.770 | 12.768 | 12.490 | 0.02 | 0.01 | 0.37 | 0.23 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 392.207 | 392.170 | 386.013 | 504.152 | 504.046 | 495.334 | 0.02 | 0.04 | 0.53 | 0.59 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 28.330 | 28.419 | 15.293 | 141.172 | 140.923 | 144.931 | 0.45 | 0.35 | 10.94 | 0.92 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 805.217 | 805.236 | 794.589 | 641.263 | 641.085 | 633.330 | 0.00 | 0.06 | 0.45 | 0.41 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 95.360 | 95.375 | 94.164 | 66.392 | 66.345 | 65.498 | 0.03 | 0.14 | 0.43 | 0.43 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 165.242 | 165.234 | 162.682 | 184.336 | 184.244 | 181.077 | 0.01 | 0.10 | 0.52 | 0.58 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 24.796 | 24.794 | 26.510 | 22.249 | 22.245 | 23.635 | 0.01 | 0.02 | 1.43 | 1.16 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 460.706 | 460.601 | 495.627 | 668.721 | 668.680 | 710.269 | 0.05 | 0.01 | 2.36 | 1.95 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 238.426 | 238.449 | 253.742 | 175.565 | 175.472 | 182.388 | 0.02 | 0.11 | 2.01 | 1.26 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1108.433 | 1108.447 | 1139.995 | 830.512 | 830.431 | 855.039 | 0.00 | 0.02 | 0.92 | 0.96 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 126.673 | 126.700 | 130.428 | 90.444 | 90.373 | 93.869 | 0.04 | 0.16 | 0.95 | 1.24 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 196.850 | 196.859 | 209.943 | 248.124 | 248.054 | 263.494 | 0.01 | 0.06 | 2.08 | 1.95 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 10.848 | 10.846 | 10.590 | 7.268 | 7.271 | 7.117 | 0.01 | 0.01 | 0.21 | 0.13 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 244.271 | 244.187 | 241.328 | 311.163 | 311.022 | 306.409 | 0.07 | 0.09 | 0.39 | 0.50 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | -22.819 | -22.785 | -34.637 | 140.851 | 140.721 | 144.283 | 0.17 | 0.18 | 9.88 | 0.82 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 694.603 | 694.635 | 686.324 | 571.249 | 571.142 | 567.837 | 0.01 | 0.04 | 0.40 | 0.19 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 77.092 | 77.142 | 76.126 | 57.181 | 57.103 | 56.851 | 0.13 | 0.27 | 0.45 | 0.15 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 109.646 | 109.657 | 108.345 | 113.327 | 113.272 | 111.590 | 0.02 | 0.10 | 0.40 | 0.50 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 33.063 | 33.063 | 34.032 | 37.002 | 36.992 | 37.324 | 0.00 | 0.05 | 0.81 | 0.28 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 981.299 | 981.228 | 1021.282 | 1376.666 | 1376.641 | 1421.223 | 0.01 | 0.00 | 1.31 | 1.05 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 242.566 | 242.559 | 253.582 | 182.678 | 182.602 | 189.057 | 0.01 | 0.08 | 1.45 | 1.14 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1553.044 | 1553.050 | 1590.445 | 1423.785 | 1423.754 | 1462.474 | 0.00 | 0.00 | 0.78 | 0.88 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 169.962 | 169.981 | 173.864 | 158.851 | 158.745 | 162.502 | 0.02 | 0.13 | 0.74 | 0.77 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 380.989 | 380.992 | 395.390 | 505.152 | 505.083 | 520.819 | 0.00 | 0.03 | 1.21 | 1.01 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 13.833 | 13.831 | 13.202 | 11.946 | 11.945 | 11.136 | 0.01 | 0.01 | 0.52 | 0.67 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 250.130 | 250.064 | 246.900 | 315.476 | 315.332 | 310.420 | 0.05 | 0.09 | 0.43 | 0.53 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 34.677 | 34.748 | 20.454 | 136.325 | 136.122 | 136.369 | 0.36 | 0.30 | 11.91 | 0.06 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 704.340 | 704.374 | 695.691 | 573.297 | 573.171 | 569.534 | 0.01 | 0.04 | 0.42 | 0.21 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 84.427 | 84.478 | 83.166 | 59.578 | 59.498 | 58.854 | 0.12 | 0.27 | 0.53 | 0.36 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 114.480 | 114.493 | 112.970 | 117.666 | 117.609 | 115.600 | 0.02 | 0.10 | 0.45 | 0.58 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 45.939 | 45.936 | 48.000 | 37.117 | 37.121 | 37.472 | 0.02 | 0.02 | 1.43 | 0.29 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 993.506 | 993.416 | 1034.504 | 1376.655 | 1376.632 | 1421.223 | 0.02 | 0.00 | 1.32 | 1.05 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 260.235 | 260.296 | 282.736 | 179.464 | 179.275 | 181.221 | 0.05 | 0.21 | 2.65 | 0.36 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1514.079 | 1514.072 | 1572.889 | 1406.394 | 1406.360 | 1445.869 | 0.00 | 0.00 | 1.25 | 0.91 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 183.430 | 183.390 | 190.023 | 157.594 | 157.531 | 161.304 | 0.04 | 0.08 | 1.16 | 0.78 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 396.303 | 396.295 | 412.082 | 505.159 | 505.082 | 520.820 | 0.00 | 0.03 | 1.28 | 1.01 |
| skew_np | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 14.084 | 14.084 | 13.996 | 8.919 | 8.916 | 8.802 | 0.00 | 0.02 | 0.07 | 0.09 |
| skew_np | luprox_inv_1 | A->Y fall | - | 5 | 85 | 375.047 | 374.970 | 374.925 | 491.406 | 491.307 | 490.857 | 0.04 | 0.04 | 0.00 | 0.03 |
| skew_np | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 186.350 | 186.362 | 181.000 | 154.882 | 154.683 | 163.400 | 0.01 | 0.26 | 0.99 | 1.78 |
| skew_np | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 959.425 | 959.442 | 958.293 | 676.571 | 676.425 | 678.282 | 0.00 | 0.04 | 0.04 | 0.09 |
| skew_np | luprox_inv_1 | A->Y fall | - | 150 | 8 | 102.458 | 102.500 | 102.409 | 67.520 | 67.447 | 67.528 | 0.08 | 0.22 | 0.03 | 0.04 |
| skew_np | luprox_inv_1 | A->Y fall | - | 50 | 30 | 158.616 | 158.624 | 158.527 | 177.369 | 177.261 | 177.069 | 0.01 | 0.12 | 0.02 | 0.04 |
| skew_np | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 13.128 | 13.129 | 13.520 | 11.642 | 11.647 | 11.997 | 0.01 | 0.03 | 0.33 | 0.29 |
| skew_np | luprox_inv_1 | A->Y rise | - | 5 | 85 | 398.562 | 398.481 | 417.374 | 608.679 | 608.658 | 625.556 | 0.04 | 0.01 | 1.51 | 0.90 |
| skew_np | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | -54.740 | -54.739 | -52.231 | 163.547 | 163.293 | 167.774 | 0.00 | 0.31 | 1.60 | 0.89 |
| skew_np | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 837.251 | 837.259 | 856.028 | 873.818 | 873.722 | 885.625 | 0.00 | 0.02 | 0.73 | 0.45 |
| skew_np | luprox_inv_1 | A->Y rise | - | 150 | 8 | 90.484 | 90.507 | 92.348 | 89.762 | 89.658 | 90.650 | 0.05 | 0.23 | 0.66 | 0.36 |
| skew_np | luprox_inv_1 | A->Y rise | - | 50 | 30 | 162.720 | 162.717 | 169.321 | 220.209 | 220.137 | 226.215 | 0.00 | 0.07 | 1.30 | 0.90 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 76.586 | 76.582 | 77.033 | 21.959 | 21.941 | 22.409 | 0.01 | 0.09 | 0.20 | 0.39 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 473.738 | 473.637 | 492.686 | 610.031 | 609.991 | 626.753 | 0.04 | 0.01 | 1.29 | 0.89 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 368.343 | 368.400 | 364.073 | 47.302 | 47.177 | 48.453 | 0.03 | 0.53 | 0.40 | 0.88 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 806.489 | 806.426 | 822.221 | 614.614 | 614.594 | 632.154 | 0.02 | 0.01 | 0.64 | 0.93 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 175.202 | 175.213 | 177.078 | 71.825 | 71.777 | 73.324 | 0.01 | 0.13 | 0.35 | 0.70 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 240.440 | 240.401 | 247.383 | 222.224 | 222.187 | 228.029 | 0.03 | 0.03 | 0.94 | 0.85 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 91.930 | 91.953 | 93.382 | 21.930 | 21.916 | 21.507 | 0.05 | 0.07 | 0.51 | 0.34 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 478.149 | 478.069 | 478.599 | 494.267 | 494.218 | 493.338 | 0.03 | 0.02 | 0.04 | 0.06 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 169.731 | 169.768 | 174.742 | 42.792 | 42.694 | 43.558 | 0.04 | 0.46 | 0.95 | 0.66 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 593.613 | 593.517 | 602.018 | 500.958 | 500.855 | 500.488 | 0.03 | 0.04 | 0.47 | 0.02 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 181.743 | 181.745 | 183.210 | 67.019 | 66.976 | 66.194 | 0.00 | 0.13 | 0.27 | 0.39 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 256.570 | 256.551 | 256.977 | 184.800 | 184.760 | 183.874 | 0.01 | 0.04 | 0.06 | 0.16 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 76.710 | 76.705 | 77.298 | 21.965 | 21.944 | 22.428 | 0.01 | 0.10 | 0.26 | 0.40 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 473.812 | 473.712 | 492.905 | 609.959 | 609.924 | 626.639 | 0.04 | 0.01 | 1.30 | 0.89 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 368.519 | 368.576 | 364.503 | 47.280 | 47.156 | 48.412 | 0.03 | 0.53 | 0.37 | 0.87 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 806.573 | 806.511 | 822.529 | 614.533 | 614.510 | 632.025 | 0.02 | 0.01 | 0.65 | 0.92 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 175.326 | 175.336 | 177.364 | 71.819 | 71.769 | 73.326 | 0.01 | 0.14 | 0.38 | 0.71 |
| skew_np | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 240.543 | 240.503 | 247.642 | 222.181 | 222.159 | 227.991 | 0.03 | 0.02 | 0.96 | 0.85 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 91.960 | 91.983 | 93.468 | 21.939 | 21.920 | 21.524 | 0.05 | 0.10 | 0.53 | 0.33 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 478.377 | 478.293 | 479.055 | 494.405 | 494.354 | 493.535 | 0.03 | 0.02 | 0.05 | 0.06 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 169.940 | 169.977 | 175.140 | 42.788 | 42.691 | 43.561 | 0.04 | 0.46 | 0.98 | 0.67 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 594.041 | 593.946 | 602.864 | 501.157 | 501.057 | 500.839 | 0.03 | 0.04 | 0.49 | 0.01 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 181.822 | 181.824 | 183.396 | 67.061 | 67.020 | 66.296 | 0.00 | 0.12 | 0.29 | 0.36 |
| skew_np | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 256.725 | 256.705 | 257.324 | 184.920 | 184.876 | 184.092 | 0.02 | 0.05 | 0.08 | 0.14 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 74.830 | 74.824 | 75.431 | 21.794 | 21.784 | 22.272 | 0.02 | 0.05 | 0.27 | 0.41 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 471.826 | 471.734 | 490.955 | 610.041 | 610.002 | 626.751 | 0.04 | 0.01 | 1.31 | 0.89 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 367.655 | 367.712 | 363.426 | 47.305 | 47.183 | 48.473 | 0.03 | 0.52 | 0.39 | 0.89 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 806.157 | 806.093 | 821.912 | 614.585 | 614.576 | 632.140 | 0.02 | 0.00 | 0.64 | 0.93 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 173.984 | 173.993 | 175.984 | 71.707 | 71.661 | 73.216 | 0.01 | 0.13 | 0.38 | 0.71 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 238.595 | 238.558 | 245.715 | 222.127 | 222.108 | 227.959 | 0.03 | 0.02 | 0.97 | 0.86 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 93.746 | 93.765 | 94.974 | 21.852 | 21.834 | 21.430 | 0.04 | 0.09 | 0.42 | 0.34 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 480.133 | 480.047 | 480.328 | 494.283 | 494.246 | 493.358 | 0.04 | 0.01 | 0.02 | 0.06 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 169.851 | 169.886 | 174.919 | 42.625 | 42.532 | 43.403 | 0.04 | 0.44 | 0.96 | 0.67 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 593.787 | 593.692 | 602.228 | 501.016 | 500.919 | 500.541 | 0.03 | 0.04 | 0.47 | 0.03 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 182.694 | 182.696 | 184.097 | 67.088 | 67.038 | 66.248 | 0.00 | 0.15 | 0.25 | 0.40 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 258.333 | 258.310 | 258.536 | 184.950 | 184.876 | 183.971 | 0.02 | 0.08 | 0.03 | 0.16 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 74.910 | 74.905 | 75.626 | 21.803 | 21.791 | 22.290 | 0.01 | 0.06 | 0.32 | 0.42 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 471.868 | 471.776 | 491.113 | 609.975 | 609.938 | 626.650 | 0.04 | 0.01 | 1.31 | 0.89 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 367.816 | 367.872 | 363.831 | 47.284 | 47.163 | 48.432 | 0.03 | 0.51 | 0.37 | 0.87 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 806.238 | 806.174 | 822.208 | 614.502 | 614.496 | 632.016 | 0.02 | 0.00 | 0.65 | 0.92 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 174.083 | 174.092 | 176.229 | 71.702 | 71.658 | 73.223 | 0.01 | 0.12 | 0.40 | 0.71 |
| skew_np | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 238.670 | 238.634 | 245.924 | 222.115 | 222.086 | 227.928 | 0.03 | 0.03 | 0.99 | 0.85 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 93.797 | 93.816 | 95.095 | 21.863 | 21.845 | 21.455 | 0.04 | 0.09 | 0.45 | 0.33 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 480.389 | 480.302 | 480.830 | 494.437 | 494.382 | 493.554 | 0.04 | 0.02 | 0.04 | 0.06 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 170.074 | 170.110 | 175.339 | 42.619 | 42.529 | 43.405 | 0.04 | 0.42 | 0.99 | 0.67 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 594.234 | 594.141 | 603.099 | 501.205 | 501.122 | 500.890 | 0.03 | 0.03 | 0.50 | 0.02 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 182.787 | 182.790 | 184.308 | 67.137 | 67.088 | 66.359 | 0.00 | 0.15 | 0.27 | 0.37 |
| skew_np | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 258.514 | 258.490 | 258.925 | 185.069 | 184.994 | 184.189 | 0.02 | 0.08 | 0.06 | 0.15 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 56.910 | 56.909 | 57.865 | 20.933 | 20.926 | 21.470 | 0.00 | 0.03 | 0.55 | 0.45 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 453.685 | 453.598 | 473.231 | 610.041 | 610.008 | 626.751 | 0.04 | 0.01 | 1.38 | 0.89 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 302.154 | 302.190 | 300.563 | 46.656 | 46.564 | 47.878 | 0.02 | 0.40 | 0.18 | 0.91 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 750.487 | 750.382 | 770.031 | 618.777 | 618.740 | 636.889 | 0.03 | 0.01 | 0.85 | 0.95 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 149.584 | 149.574 | 152.256 | 72.339 | 72.283 | 73.805 | 0.01 | 0.16 | 0.59 | 0.69 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 218.861 | 218.820 | 226.444 | 222.056 | 222.071 | 227.922 | 0.04 | 0.01 | 1.12 | 0.86 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 75.905 | 75.915 | 76.108 | 21.356 | 21.338 | 20.829 | 0.03 | 0.09 | 0.08 | 0.42 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 462.195 | 462.122 | 461.486 | 494.417 | 494.347 | 493.527 | 0.03 | 0.03 | 0.05 | 0.06 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 125.095 | 125.137 | 121.981 | 44.267 | 44.195 | 44.420 | 0.07 | 0.33 | 0.86 | 0.17 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 544.644 | 544.543 | 545.143 | 503.000 | 502.897 | 502.396 | 0.04 | 0.04 | 0.04 | 0.03 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 158.252 | 158.231 | 157.582 | 67.784 | 67.744 | 66.979 | 0.03 | 0.12 | 0.14 | 0.38 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 237.308 | 237.266 | 236.238 | 184.863 | 184.773 | 183.986 | 0.04 | 0.10 | 0.15 | 0.14 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 87.752 | 87.764 | 87.669 | 21.807 | 21.789 | 21.383 | 0.03 | 0.09 | 0.04 | 0.34 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 474.223 | 474.148 | 473.294 | 494.452 | 494.379 | 493.554 | 0.03 | 0.03 | 0.06 | 0.06 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 337.274 | 337.307 | 332.131 | 22.903 | 22.873 | 22.851 | 0.02 | 0.15 | 0.52 | 0.02 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 736.564 | 736.510 | 733.275 | 502.355 | 502.288 | 503.765 | 0.01 | 0.03 | 0.15 | 0.10 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 186.776 | 186.784 | 186.076 | 66.183 | 66.143 | 65.444 | 0.01 | 0.12 | 0.13 | 0.36 |
| skew_np | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 255.827 | 255.809 | 255.049 | 185.035 | 184.985 | 184.177 | 0.01 | 0.05 | 0.10 | 0.15 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 72.149 | 72.148 | 73.591 | 22.326 | 22.312 | 22.809 | 0.00 | 0.07 | 0.65 | 0.41 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 469.275 | 469.184 | 489.164 | 610.043 | 610.012 | 626.753 | 0.04 | 0.01 | 1.36 | 0.89 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 101.992 | 102.033 | 105.527 | 24.603 | 24.558 | 25.326 | 0.08 | 0.22 | 1.10 | 0.64 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 501.808 | 501.792 | 523.878 | 610.447 | 610.413 | 627.098 | 0.01 | 0.01 | 1.41 | 0.89 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 153.578 | 153.562 | 156.769 | 71.300 | 71.265 | 72.858 | 0.02 | 0.10 | 0.68 | 0.73 |
| skew_np | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 233.144 | 233.104 | 240.862 | 222.208 | 222.213 | 228.052 | 0.03 | 0.00 | 1.07 | 0.85 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 27.745 | 27.746 | 27.692 | 22.726 | 22.717 | 22.730 | 0.00 | 0.04 | 0.05 | 0.01 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 661.790 | 661.719 | 666.220 | 877.298 | 877.243 | 884.208 | 0.02 | 0.01 | 0.23 | 0.26 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 262.860 | 262.881 | 257.896 | 179.937 | 179.708 | 190.227 | 0.02 | 0.25 | 0.64 | 1.84 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1238.179 | 1238.185 | 1240.960 | 972.202 | 972.123 | 979.585 | 0.00 | 0.02 | 0.07 | 0.25 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 136.827 | 136.852 | 137.204 | 104.679 | 104.600 | 105.300 | 0.04 | 0.15 | 0.09 | 0.22 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 265.919 | 265.920 | 267.416 | 321.174 | 321.053 | 323.560 | 0.00 | 0.08 | 0.19 | 0.26 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 15.773 | 15.772 | 16.311 | 15.429 | 15.425 | 15.780 | 0.01 | 0.02 | 0.45 | 0.30 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 400.963 | 400.887 | 419.823 | 612.359 | 612.323 | 629.259 | 0.04 | 0.01 | 1.50 | 0.90 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | -68.437 | -68.428 | -67.587 | 189.812 | 189.524 | 195.819 | 0.03 | 0.30 | 0.42 | 1.07 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 836.290 | 836.299 | 854.254 | 880.650 | 880.566 | 893.324 | 0.00 | 0.02 | 0.70 | 0.48 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 93.647 | 93.668 | 95.526 | 92.146 | 92.053 | 93.099 | 0.04 | 0.20 | 0.65 | 0.37 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 165.481 | 165.477 | 172.194 | 223.899 | 223.829 | 229.955 | 0.01 | 0.06 | 1.30 | 0.89 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 34.657 | 34.651 | 34.598 | 22.729 | 22.727 | 22.742 | 0.03 | 0.01 | 0.04 | 0.01 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 668.381 | 668.312 | 672.840 | 877.297 | 877.243 | 884.208 | 0.02 | 0.01 | 0.22 | 0.26 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 247.254 | 247.322 | 241.012 | 165.544 | 165.291 | 173.462 | 0.05 | 0.31 | 0.87 | 1.57 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1157.169 | 1157.161 | 1156.017 | 939.834 | 939.733 | 946.263 | 0.00 | 0.02 | 0.03 | 0.23 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 138.196 | 138.186 | 138.363 | 102.120 | 102.044 | 102.716 | 0.02 | 0.15 | 0.04 | 0.22 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 272.926 | 272.908 | 274.401 | 321.178 | 321.053 | 323.560 | 0.01 | 0.08 | 0.18 | 0.26 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 21.593 | 21.590 | 22.529 | 21.617 | 21.607 | 22.248 | 0.01 | 0.05 | 0.78 | 0.53 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 407.765 | 407.672 | 427.066 | 618.503 | 618.475 | 635.735 | 0.05 | 0.01 | 1.51 | 0.91 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | -8.413 | -8.368 | -4.827 | 179.611 | 179.361 | 183.698 | 0.23 | 0.28 | 2.95 | 0.79 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 846.875 | 846.885 | 865.345 | 882.568 | 882.454 | 895.181 | 0.00 | 0.03 | 0.71 | 0.47 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 101.731 | 101.754 | 103.945 | 94.906 | 94.823 | 96.054 | 0.04 | 0.18 | 0.70 | 0.43 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 171.702 | 171.697 | 178.815 | 229.841 | 229.770 | 236.204 | 0.01 | 0.06 | 1.33 | 0.91 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 16.702 | 16.701 | 16.526 | 11.745 | 11.746 | 11.638 | 0.01 | 0.00 | 0.15 | 0.09 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 377.474 | 377.384 | 377.292 | 494.200 | 494.102 | 493.641 | 0.05 | 0.04 | 0.01 | 0.03 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 172.226 | 172.257 | 168.144 | 166.158 | 165.936 | 172.136 | 0.04 | 0.27 | 0.82 | 1.20 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 960.815 | 960.828 | 959.990 | 679.513 | 679.359 | 680.891 | 0.00 | 0.05 | 0.03 | 0.08 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 106.018 | 106.057 | 105.848 | 68.643 | 68.565 | 68.709 | 0.07 | 0.23 | 0.07 | 0.07 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 161.765 | 161.770 | 161.541 | 180.142 | 180.060 | 179.855 | 0.01 | 0.09 | 0.05 | 0.04 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 29.399 | 29.396 | 29.778 | 37.596 | 37.578 | 37.086 | 0.02 | 0.09 | 0.32 | 0.41 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 838.423 | 838.368 | 852.314 | 1250.697 | 1250.677 | 1256.434 | 0.01 | 0.00 | 0.55 | 0.15 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 30.289 | 30.296 | 29.372 | 183.772 | 183.590 | 187.199 | 0.03 | 0.20 | 0.77 | 0.64 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1248.311 | 1248.299 | 1254.268 | 1377.285 | 1377.232 | 1381.681 | 0.00 | 0.01 | 0.16 | 0.11 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 139.009 | 139.009 | 139.540 | 154.907 | 154.848 | 154.665 | 0.00 | 0.08 | 0.13 | 0.04 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 323.717 | 323.699 | 328.353 | 461.491 | 461.426 | 463.098 | 0.01 | 0.03 | 0.47 | 0.12 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 23.971 | 23.969 | 23.593 | 21.645 | 21.635 | 21.033 | 0.01 | 0.05 | 0.31 | 0.50 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 387.423 | 387.357 | 387.179 | 504.240 | 504.177 | 503.641 | 0.03 | 0.02 | 0.02 | 0.04 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 246.200 | 246.266 | 238.589 | 184.208 | 184.052 | 188.057 | 0.05 | 0.17 | 1.07 | 0.71 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 973.593 | 973.613 | 972.634 | 685.451 | 685.333 | 686.797 | 0.00 | 0.03 | 0.03 | 0.07 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 115.672 | 115.712 | 115.469 | 75.564 | 75.494 | 75.272 | 0.07 | 0.19 | 0.07 | 0.10 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 170.216 | 170.221 | 170.027 | 189.998 | 189.921 | 189.581 | 0.01 | 0.08 | 0.04 | 0.06 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 41.729 | 41.724 | 42.890 | 37.849 | 37.853 | 37.392 | 0.03 | 0.02 | 0.91 | 0.38 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 850.250 | 850.177 | 864.882 | 1250.701 | 1250.675 | 1256.434 | 0.02 | 0.00 | 0.57 | 0.15 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 17.004 | 17.050 | 22.882 | 200.317 | 200.005 | 203.975 | 0.23 | 0.31 | 4.86 | 0.65 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1133.075 | 1133.055 | 1162.515 | 1337.496 | 1337.449 | 1346.641 | 0.00 | 0.01 | 0.84 | 0.23 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 143.386 | 143.351 | 146.445 | 152.115 | 152.042 | 152.010 | 0.05 | 0.10 | 0.70 | 0.01 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 336.728 | 336.685 | 342.629 | 461.487 | 461.425 | 463.099 | 0.03 | 0.03 | 0.58 | 0.12 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 10.745 | 10.746 | 10.881 | 6.132 | 6.130 | 6.215 | 0.00 | 0.01 | 0.11 | 0.07 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 5 | 85 | 265.445 | 265.360 | 270.257 | 333.473 | 333.304 | 340.255 | 0.06 | 0.10 | 0.60 | 0.68 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | -103.278 | -103.183 | -103.534 | 126.153 | 125.994 | 126.037 | 0.19 | 0.25 | 0.11 | 0.01 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 740.352 | 740.392 | 743.507 | 583.727 | 583.548 | 589.174 | 0.01 | 0.06 | 0.14 | 0.32 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 150 | 8 | 80.642 | 80.704 | 81.063 | 56.879 | 56.792 | 57.479 | 0.15 | 0.31 | 0.15 | 0.40 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 50 | 30 | 117.127 | 117.139 | 118.831 | 120.368 | 120.294 | 122.824 | 0.02 | 0.12 | 0.47 | 0.69 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 31.145 | 31.144 | 30.538 | 22.981 | 22.967 | 22.396 | 0.01 | 0.07 | 0.50 | 0.48 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 5 | 85 | 984.364 | 984.246 | 957.915 | 1310.075 | 1310.041 | 1261.195 | 0.02 | 0.01 | 0.92 | 1.29 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 517.571 | 517.630 | 521.979 | 174.251 | 174.160 | 164.901 | 0.02 | 0.11 | 0.28 | 1.87 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1820.747 | 1820.789 | 1792.857 | 1310.855 | 1310.802 | 1262.349 | 0.00 | 0.01 | 0.52 | 1.28 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 150 | 8 | 194.917 | 195.004 | 191.806 | 137.392 | 137.317 | 132.382 | 0.09 | 0.11 | 0.56 | 1.24 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 50 | 30 | 390.239 | 390.253 | 380.564 | 472.494 | 472.400 | 454.908 | 0.01 | 0.04 | 0.85 | 1.28 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 0.5 | 96.043 | 96.036 | 95.783 | 27.664 | 27.653 | 26.971 | 0.01 | 0.05 | 0.09 | 0.57 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 5 | 85 | 1054.697 | 1054.617 | 1028.953 | 1311.599 | 1311.562 | 1262.593 | 0.02 | 0.01 | 0.83 | 1.29 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 0.5 | 218.067 | 218.146 | 216.914 | 41.522 | 41.453 | 40.313 | 0.07 | 0.33 | 0.19 | 0.94 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 1500 | 85 | 1187.392 | 1187.356 | 1161.073 | 1312.834 | 1312.800 | 1263.803 | 0.01 | 0.01 | 0.75 | 1.29 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 150 | 8 | 230.813 | 230.846 | 228.266 | 139.357 | 139.326 | 134.288 | 0.03 | 0.05 | 0.38 | 1.25 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=0 S=0 | 50 | 30 | 452.430 | 452.434 | 443.230 | 474.013 | 473.917 | 456.292 | 0.00 | 0.04 | 0.69 | 1.29 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 0.5 | 157.955 | 157.981 | 154.557 | 33.358 | 33.316 | 31.340 | 0.03 | 0.21 | 0.74 | 1.65 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 5 | 85 | 477.631 | 477.499 | 472.359 | 345.230 | 345.115 | 349.637 | 0.06 | 0.07 | 0.36 | 0.43 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 0.5 | 835.003 | 835.190 | 832.793 | 66.765 | 66.669 | 63.676 | 0.04 | 0.29 | 0.10 | 1.57 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 1500 | 85 | 1208.658 | 1208.574 | 1200.324 | 352.226 | 352.012 | 355.813 | 0.01 | 0.12 | 0.23 | 0.36 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 150 | 8 | 292.073 | 292.239 | 286.627 | 64.344 | 64.279 | 62.639 | 0.11 | 0.20 | 0.65 | 0.87 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=0 S=0 | 50 | 30 | 325.225 | 325.271 | 318.914 | 144.660 | 144.554 | 143.969 | 0.03 | 0.15 | 0.66 | 0.14 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 0.5 | 96.045 | 96.038 | 95.786 | 27.664 | 27.653 | 26.971 | 0.01 | 0.05 | 0.09 | 0.57 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 5 | 85 | 1054.699 | 1054.619 | 1028.956 | 1311.599 | 1311.562 | 1262.593 | 0.02 | 0.01 | 0.83 | 1.29 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 0.5 | 218.067 | 218.146 | 216.913 | 41.522 | 41.453 | 40.313 | 0.07 | 0.33 | 0.19 | 0.94 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 1500 | 85 | 1187.391 | 1187.355 | 1161.071 | 1312.834 | 1312.800 | 1263.803 | 0.01 | 0.01 | 0.75 | 1.29 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 150 | 8 | 230.813 | 230.847 | 228.266 | 139.357 | 139.326 | 134.288 | 0.03 | 0.05 | 0.38 | 1.25 |
| skew_pn | luprox_mux2_1 | A0->Y rise | A1=1 S=0 | 50 | 30 | 452.432 | 452.436 | 443.233 | 474.013 | 473.917 | 456.292 | 0.00 | 0.04 | 0.69 | 1.29 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 0.5 | 157.954 | 157.978 | 154.555 | 33.356 | 33.317 | 31.340 | 0.03 | 0.20 | 0.74 | 1.65 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 5 | 85 | 477.628 | 477.497 | 472.357 | 345.230 | 345.115 | 349.637 | 0.06 | 0.07 | 0.36 | 0.43 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 0.5 | 834.999 | 835.186 | 832.789 | 66.765 | 66.669 | 63.677 | 0.04 | 0.29 | 0.10 | 1.57 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 1500 | 85 | 1208.655 | 1208.571 | 1200.320 | 352.226 | 352.012 | 355.813 | 0.01 | 0.12 | 0.23 | 0.36 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 150 | 8 | 292.071 | 292.237 | 286.625 | 64.344 | 64.279 | 62.639 | 0.11 | 0.20 | 0.65 | 0.87 |
| skew_pn | luprox_mux2_1 | A0->Y fall | A1=1 S=0 | 50 | 30 | 325.222 | 325.268 | 318.912 | 144.660 | 144.555 | 143.969 | 0.03 | 0.15 | 0.66 | 0.14 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 0.5 | 92.358 | 92.353 | 92.397 | 27.349 | 27.337 | 26.696 | 0.01 | 0.06 | 0.02 | 0.53 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 5 | 85 | 1050.506 | 1050.428 | 1025.095 | 1311.603 | 1311.558 | 1262.595 | 0.01 | 0.01 | 0.82 | 1.29 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 0.5 | 218.512 | 218.592 | 217.361 | 41.558 | 41.489 | 40.342 | 0.07 | 0.33 | 0.19 | 0.95 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 1500 | 85 | 1187.430 | 1187.399 | 1161.151 | 1312.835 | 1312.800 | 1263.803 | 0.01 | 0.01 | 0.75 | 1.29 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 150 | 8 | 228.696 | 228.731 | 226.365 | 139.155 | 139.080 | 134.060 | 0.03 | 0.11 | 0.35 | 1.25 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=0 S=1 | 50 | 30 | 448.543 | 448.551 | 439.661 | 473.982 | 473.909 | 456.286 | 0.00 | 0.03 | 0.67 | 1.29 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 0.5 | 163.150 | 163.175 | 159.157 | 32.165 | 32.131 | 30.271 | 0.03 | 0.17 | 0.84 | 1.55 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 5 | 85 | 481.432 | 481.303 | 475.790 | 345.263 | 345.108 | 349.651 | 0.05 | 0.09 | 0.39 | 0.43 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 0.5 | 839.459 | 839.618 | 836.866 | 67.825 | 67.738 | 64.301 | 0.04 | 0.26 | 0.11 | 1.78 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 1500 | 85 | 1210.220 | 1210.134 | 1201.784 | 352.110 | 351.926 | 355.760 | 0.01 | 0.10 | 0.23 | 0.36 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 150 | 8 | 296.053 | 296.227 | 290.178 | 63.692 | 63.614 | 62.071 | 0.12 | 0.24 | 0.69 | 0.83 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=0 S=1 | 50 | 30 | 329.014 | 329.067 | 322.322 | 144.440 | 144.336 | 143.808 | 0.03 | 0.14 | 0.70 | 0.12 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 0.5 | 92.358 | 92.352 | 92.397 | 27.348 | 27.337 | 26.696 | 0.01 | 0.06 | 0.02 | 0.53 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 5 | 85 | 1050.505 | 1050.428 | 1025.094 | 1311.603 | 1311.558 | 1262.595 | 0.01 | 0.01 | 0.82 | 1.29 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 0.5 | 218.511 | 218.591 | 217.361 | 41.558 | 41.489 | 40.342 | 0.07 | 0.33 | 0.19 | 0.95 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 1500 | 85 | 1187.429 | 1187.398 | 1161.149 | 1312.835 | 1312.800 | 1263.803 | 0.01 | 0.01 | 0.75 | 1.29 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 150 | 8 | 228.696 | 228.730 | 226.364 | 139.155 | 139.080 | 134.060 | 0.03 | 0.11 | 0.35 | 1.25 |
| skew_pn | luprox_mux2_1 | A1->Y rise | A0=1 S=1 | 50 | 30 | 448.542 | 448.550 | 439.660 | 473.982 | 473.909 | 456.286 | 0.00 | 0.03 | 0.67 | 1.29 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 0.5 | 163.149 | 163.174 | 159.155 | 32.165 | 32.131 | 30.271 | 0.03 | 0.17 | 0.84 | 1.55 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 5 | 85 | 481.431 | 481.301 | 475.788 | 345.263 | 345.108 | 349.651 | 0.05 | 0.09 | 0.39 | 0.43 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 0.5 | 839.456 | 839.614 | 836.862 | 67.825 | 67.738 | 64.302 | 0.04 | 0.26 | 0.11 | 1.78 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 1500 | 85 | 1210.217 | 1210.132 | 1201.781 | 352.110 | 351.926 | 355.760 | 0.01 | 0.10 | 0.23 | 0.36 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 150 | 8 | 296.052 | 296.226 | 290.176 | 63.692 | 63.614 | 62.071 | 0.12 | 0.24 | 0.69 | 0.83 |
| skew_pn | luprox_mux2_1 | A1->Y fall | A0=1 S=1 | 50 | 30 | 329.013 | 329.065 | 322.320 | 144.439 | 144.336 | 143.808 | 0.03 | 0.14 | 0.70 | 0.12 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 0.5 | 76.284 | 76.283 | 76.116 | 27.320 | 27.303 | 26.665 | 0.00 | 0.09 | 0.07 | 0.53 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 5 | 85 | 1034.550 | 1034.481 | 1008.944 | 1311.596 | 1311.570 | 1262.595 | 0.01 | 0.00 | 0.84 | 1.29 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 0.5 | 136.103 | 136.180 | 135.174 | 43.705 | 43.621 | 42.079 | 0.11 | 0.39 | 0.25 | 1.22 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 1500 | 85 | 1105.962 | 1105.928 | 1079.833 | 1315.039 | 1315.003 | 1266.017 | 0.01 | 0.01 | 0.81 | 1.29 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 150 | 8 | 210.034 | 210.047 | 207.498 | 139.298 | 139.226 | 134.218 | 0.01 | 0.10 | 0.41 | 1.24 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=0 A1=1 | 50 | 30 | 432.130 | 432.135 | 423.043 | 474.002 | 473.910 | 456.285 | 0.00 | 0.04 | 0.72 | 1.29 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 0.5 | 137.836 | 137.915 | 131.687 | 27.027 | 26.977 | 25.479 | 0.11 | 0.25 | 1.58 | 1.25 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 5 | 85 | 451.484 | 451.370 | 444.092 | 344.972 | 344.856 | 349.430 | 0.05 | 0.07 | 0.55 | 0.44 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 0.5 | 751.556 | 751.595 | 744.822 | 46.816 | 46.725 | 44.561 | 0.01 | 0.39 | 0.30 | 1.62 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 1500 | 85 | 1116.845 | 1116.768 | 1106.213 | 354.812 | 354.643 | 358.321 | 0.01 | 0.10 | 0.32 | 0.34 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 150 | 8 | 258.143 | 258.249 | 250.751 | 61.535 | 61.454 | 60.101 | 0.08 | 0.26 | 1.00 | 0.75 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=0 A1=1 | 50 | 30 | 294.044 | 294.072 | 285.681 | 143.678 | 143.571 | 143.093 | 0.02 | 0.15 | 0.98 | 0.11 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 0.5 | 118.376 | 118.416 | 114.780 | 31.633 | 31.592 | 29.722 | 0.07 | 0.20 | 1.06 | 1.56 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 5 | 85 | 435.526 | 435.397 | 430.354 | 345.233 | 345.103 | 349.644 | 0.06 | 0.08 | 0.39 | 0.43 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 0.5 | 175.672 | 175.720 | 166.432 | 25.946 | 25.885 | 24.375 | 0.05 | 0.31 | 1.86 | 1.26 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 1500 | 85 | 487.696 | 487.609 | 477.413 | 344.132 | 343.996 | 348.696 | 0.04 | 0.08 | 0.71 | 0.45 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 150 | 8 | 217.580 | 217.695 | 211.618 | 62.308 | 62.234 | 60.729 | 0.11 | 0.24 | 0.96 | 0.83 |
| skew_pn | luprox_mux2_1 | S->Y fall | A0=1 A1=0 | 50 | 30 | 276.068 | 276.139 | 269.557 | 144.391 | 144.288 | 143.752 | 0.05 | 0.14 | 0.81 | 0.12 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 0.5 | 141.492 | 141.476 | 138.582 | 27.942 | 27.929 | 27.213 | 0.02 | 0.06 | 0.70 | 0.60 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 5 | 85 | 1099.810 | 1099.707 | 1071.386 | 1311.602 | 1311.567 | 1262.594 | 0.02 | 0.01 | 0.88 | 1.29 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 0.5 | 761.003 | 761.092 | 756.292 | 29.229 | 29.200 | 28.290 | 0.02 | 0.14 | 0.21 | 0.76 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 1500 | 85 | 1720.642 | 1720.715 | 1690.447 | 1311.460 | 1311.426 | 1262.455 | 0.01 | 0.01 | 0.60 | 1.29 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 150 | 8 | 308.681 | 308.714 | 303.343 | 139.412 | 139.383 | 134.328 | 0.02 | 0.04 | 0.59 | 1.25 |
| skew_pn | luprox_mux2_1 | S->Y rise | A0=1 A1=0 | 50 | 30 | 502.038 | 502.042 | 490.227 | 473.982 | 473.919 | 456.294 | 0.00 | 0.03 | 0.80 | 1.29 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 18.993 | 18.992 | 19.198 | 14.820 | 14.821 | 15.095 | 0.01 | 0.01 | 0.17 | 0.23 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 437.041 | 436.972 | 443.631 | 565.187 | 565.107 | 575.010 | 0.03 | 0.03 | 0.50 | 0.57 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | -53.982 | -53.892 | -53.708 | 150.573 | 150.422 | 151.108 | 0.33 | 0.20 | 0.11 | 0.15 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 937.337 | 937.363 | 943.417 | 753.637 | 753.483 | 761.141 | 0.01 | 0.04 | 0.21 | 0.34 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 105.354 | 105.403 | 106.042 | 77.565 | 77.482 | 78.542 | 0.09 | 0.21 | 0.20 | 0.45 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 180.978 | 180.979 | 183.364 | 207.071 | 206.940 | 210.651 | 0.00 | 0.13 | 0.43 | 0.59 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 38.314 | 38.312 | 37.721 | 30.687 | 30.673 | 29.798 | 0.01 | 0.07 | 0.49 | 0.73 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 991.300 | 991.183 | 964.799 | 1317.721 | 1317.689 | 1268.578 | 0.02 | 0.00 | 0.91 | 1.29 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 550.802 | 550.861 | 554.192 | 197.330 | 197.195 | 186.578 | 0.02 | 0.14 | 0.20 | 1.90 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1826.797 | 1826.838 | 1798.841 | 1318.348 | 1318.313 | 1269.561 | 0.00 | 0.01 | 0.52 | 1.28 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 201.076 | 201.158 | 197.913 | 145.053 | 144.969 | 139.766 | 0.08 | 0.12 | 0.55 | 1.24 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 397.924 | 397.940 | 388.261 | 480.134 | 480.049 | 462.290 | 0.01 | 0.04 | 0.83 | 1.28 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 24.081 | 24.075 | 24.501 | 14.838 | 14.839 | 15.118 | 0.03 | 0.01 | 0.35 | 0.23 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 442.013 | 441.956 | 448.820 | 565.184 | 565.107 | 575.011 | 0.03 | 0.03 | 0.51 | 0.57 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | -21.339 | -21.252 | -21.078 | 141.570 | 141.432 | 142.675 | 0.43 | 0.20 | 0.14 | 0.29 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 828.021 | 828.035 | 833.665 | 689.016 | 688.865 | 697.407 | 0.00 | 0.04 | 0.23 | 0.41 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 101.534 | 101.548 | 102.407 | 71.621 | 71.558 | 72.715 | 0.03 | 0.18 | 0.28 | 0.53 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 184.671 | 184.660 | 187.281 | 207.060 | 206.939 | 210.651 | 0.01 | 0.12 | 0.47 | 0.59 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 59.369 | 59.372 | 58.537 | 46.862 | 46.838 | 45.968 | 0.01 | 0.11 | 0.48 | 0.63 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 1010.875 | 1010.751 | 984.285 | 1335.857 | 1335.830 | 1286.572 | 0.02 | 0.00 | 0.90 | 1.28 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 658.463 | 658.576 | 660.627 | 210.864 | 210.762 | 200.094 | 0.03 | 0.10 | 0.10 | 1.78 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1848.947 | 1848.991 | 1820.988 | 1336.164 | 1336.128 | 1287.134 | 0.00 | 0.01 | 0.51 | 1.27 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 222.652 | 222.741 | 219.474 | 161.954 | 161.898 | 156.618 | 0.08 | 0.07 | 0.50 | 1.12 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 416.928 | 416.947 | 407.087 | 497.714 | 497.616 | 479.736 | 0.01 | 0.04 | 0.81 | 1.24 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 12.293 | 12.291 | 12.459 | 7.960 | 7.964 | 8.094 | 0.01 | 0.02 | 0.14 | 0.11 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 266.902 | 266.812 | 271.746 | 335.318 | 335.152 | 342.134 | 0.07 | 0.10 | 0.61 | 0.68 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | -79.810 | -79.715 | -80.103 | 139.607 | 139.445 | 139.526 | 0.24 | 0.23 | 0.16 | 0.02 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 743.698 | 743.733 | 746.824 | 584.153 | 583.993 | 589.684 | 0.01 | 0.05 | 0.14 | 0.32 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 83.670 | 83.731 | 84.080 | 57.634 | 57.542 | 58.274 | 0.15 | 0.32 | 0.14 | 0.42 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 118.989 | 119.001 | 120.717 | 122.217 | 122.141 | 124.703 | 0.02 | 0.12 | 0.47 | 0.68 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 79.648 | 79.650 | 74.929 | 70.484 | 70.478 | 66.135 | 0.01 | 0.02 | 2.10 | 2.19 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 2214.858 | 2214.772 | 2072.820 | 2834.982 | 2834.966 | 2643.161 | 0.01 | 0.00 | 2.28 | 2.42 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 615.611 | 615.654 | 614.921 | 232.172 | 232.065 | 219.941 | 0.01 | 0.09 | 0.04 | 1.84 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 2969.952 | 2969.988 | 2835.793 | 2834.982 | 2834.966 | 2643.160 | 0.00 | 0.00 | 1.58 | 2.42 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 333.870 | 333.939 | 318.097 | 316.963 | 316.816 | 295.666 | 0.04 | 0.09 | 1.66 | 2.38 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 847.377 | 847.398 | 795.002 | 1036.559 | 1036.520 | 966.567 | 0.00 | 0.01 | 2.20 | 2.41 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 14.189 | 14.192 | 14.548 | 11.919 | 11.912 | 11.887 | 0.01 | 0.04 | 0.30 | 0.02 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 273.055 | 272.972 | 277.989 | 338.700 | 338.573 | 345.666 | 0.06 | 0.07 | 0.60 | 0.68 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | -7.352 | -7.255 | -7.256 | 127.600 | 127.440 | 128.185 | 0.49 | 0.25 | 0.00 | 0.19 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 752.923 | 752.953 | 756.205 | 584.028 | 583.854 | 589.705 | 0.01 | 0.06 | 0.14 | 0.33 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 90.198 | 90.259 | 90.798 | 58.824 | 58.728 | 59.445 | 0.13 | 0.33 | 0.20 | 0.40 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 123.840 | 123.851 | 125.701 | 125.810 | 125.738 | 128.358 | 0.02 | 0.12 | 0.49 | 0.68 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 104.395 | 104.400 | 99.593 | 70.556 | 70.531 | 66.189 | 0.01 | 0.07 | 1.61 | 2.19 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 2238.313 | 2238.203 | 2096.374 | 2834.983 | 2834.966 | 2643.161 | 0.01 | 0.00 | 2.26 | 2.42 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 675.341 | 675.411 | 668.626 | 171.936 | 171.822 | 164.029 | 0.02 | 0.13 | 0.34 | 1.58 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 2952.047 | 2952.060 | 2810.491 | 2834.983 | 2834.966 | 2643.161 | 0.00 | 0.00 | 1.68 | 2.42 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 366.833 | 366.847 | 349.223 | 316.961 | 316.818 | 295.667 | 0.01 | 0.09 | 1.68 | 2.38 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 875.376 | 875.398 | 822.505 | 1036.563 | 1036.520 | 966.567 | 0.00 | 0.01 | 2.14 | 2.41 |
