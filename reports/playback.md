# Playback at the signoff corners

Written by `luprox playback --all-corners --models tests/cases/playback --reference-step 1 --workers 2`.

Every arc, side state and input edge of the cells runs at each corner's temperature in the luprox solver on the BSIM4 model, in ngspice on the corner's luprox card, and in ngspice on the kit with the corner's threshold lines. The input is a straight ramp whose 20% to 80% time is the entry's transition. Delay is taken at 50% of the supply and slew from 20% to 80%. The solver runs at its own maximum step of 10 ps.

Both ngspice runs halve their maximum step case by case until a halving moves delay and slew by less than a tenth of the solver's bound. The first step is 1 ps for an entry whose bound is the 0.2 ps floor. An entry whose solver bound is 2 or 4 times the floor starts at 2 or 4 times that step, because ngspice's step error grows with the step. The card references settled with 68 at 0.5 ps, 56 at 1 ps, 236 at 2 ps, and the kit references with 7 at 0.25 ps, 63 at 0.5 ps, 55 at 1 ps, 235 at 2 ps.

The model files were written by:

- sky130_fd_pr__nfet_01v8: playback_hand_models (tests/cases/playback/hand_models.cpp) from the hand card tests/cases/cards/good_hand.spice: its values as nominal values, and one vth0 term on the threshold deviation, no fit
- sky130_fd_pr__pfet_01v8: playback_hand_models (tests/cases/playback/hand_models.cpp) from the hand card tests/cases/cards/good_hand.spice: its values as nominal values, and one vth0 term on the threshold deviation, no fit

The solver error is the solver against ngspice on the card, in shares of 0.5% or 0.2 ps, whichever is larger. The model error is ngspice on the card against ngspice on the kit, in shares of 3% or 1.2 ps, whichever is larger. A share above 1 is a miss. A cell that the exclusions leave out at a corner is run and reported, and its misses do not fail the run.

| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst model entry | result |
|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | 0.12 | 0.21 | slew at 150 ps, 8 fF | 110.71 | 12.06 | delay at 1500 ps, 0.5 fF | model miss |
| nominal | luprox_inv_1 | A->Y rise | 0.06 | 0.13 | slew at 150 ps, 8 fF | 16.13 | 14.43 | delay at 5 ps, 0.5 fF | model miss |
| nominal | luprox_nand2_1 | A->Y fall | 0.04 | 0.15 | slew at 150 ps, 8 fF (B=1) | 143.91 | 24.59 | delay at 1500 ps, 0.5 fF (B=1) | model miss |
| nominal | luprox_nand2_1 | A->Y rise | 0.05 | 0.13 | slew at 150 ps, 8 fF (B=1) | 22.53 | 23.14 | slew at 5 ps, 0.5 fF (B=1) | model miss |
| nominal | luprox_nand2_1 | B->Y fall | 0.06 | 0.16 | slew at 1500 ps, 0.5 fF (A=1) | 156.17 | 24.59 | delay at 1500 ps, 0.5 fF (A=1) | model miss |
| nominal | luprox_nand2_1 | B->Y rise | 0.06 | 0.12 | slew at 5 ps, 0.5 fF (A=1) | 28.68 | 27.60 | delay at 5 ps, 0.5 fF (A=1) | model miss |
| nominal | luprox_nor2_1 | A->Y fall | 0.08 | 0.19 | slew at 1500 ps, 0.5 fF (B=0) | 125.69 | 12.67 | delay at 1500 ps, 0.5 fF (B=0) | model miss |
| nominal | luprox_nor2_1 | A->Y rise | 0.03 | 0.11 | slew at 5 ps, 0.5 fF (B=0) | 34.89 | 31.92 | delay at 5 ps, 0.5 fF (B=0) | model miss |
| nominal | luprox_nor2_1 | B->Y fall | 0.07 | 0.17 | slew at 1500 ps, 0.5 fF (A=0) | 86.31 | 14.64 | delay at 1500 ps, 0.5 fF (A=0) | model miss |
| nominal | luprox_nor2_1 | B->Y rise | 0.02 | 0.14 | slew at 1500 ps, 0.5 fF (A=0) | 29.63 | 31.92 | slew at 5 ps, 0.5 fF (A=0) | model miss |
| kit_point | luprox_inv_1 | A->Y fall | 0.10 | 0.23 | slew at 150 ps, 8 fF | 68.60 | 9.72 | delay at 1500 ps, 0.5 fF | model miss |
| kit_point | luprox_inv_1 | A->Y rise | 0.05 | 0.13 | slew at 150 ps, 8 fF | 31.77 | 12.64 | delay at 1500 ps, 0.5 fF | model miss |
| kit_point | luprox_nand2_1 | A->Y fall | 0.04 | 0.15 | slew at 1500 ps, 0.5 fF (B=1) | 58.83 | 21.42 | delay at 1500 ps, 0.5 fF (B=1) | model miss |
| kit_point | luprox_nand2_1 | A->Y rise | 0.05 | 0.15 | slew at 150 ps, 8 fF (B=1) | 41.18 | 20.21 | delay at 1500 ps, 0.5 fF (B=1) | model miss |
| kit_point | luprox_nand2_1 | B->Y fall | 0.07 | 0.16 | slew at 1500 ps, 0.5 fF (A=1) | 64.05 | 21.42 | delay at 1500 ps, 0.5 fF (A=1) | model miss |
| kit_point | luprox_nand2_1 | B->Y rise | 0.06 | 0.17 | slew at 150 ps, 8 fF (A=1) | 32.01 | 24.21 | delay at 1500 ps, 0.5 fF (A=1) | model miss |
| kit_point | luprox_nor2_1 | A->Y fall | 0.08 | 0.20 | slew at 150 ps, 8 fF (B=0) | 88.22 | 10.30 | delay at 1500 ps, 0.5 fF (B=0) | model miss |
| kit_point | luprox_nor2_1 | A->Y rise | 0.03 | 0.09 | slew at 5 ps, 0.5 fF (B=0) | 34.75 | 33.19 | delay at 5 ps, 0.5 fF (B=0) | model miss |
| kit_point | luprox_nor2_1 | B->Y fall | 0.07 | 0.21 | slew at 150 ps, 8 fF (A=0) | 49.66 | 12.13 | delay at 1500 ps, 0.5 fF (A=0) | model miss |
| kit_point | luprox_nor2_1 | B->Y rise | 0.02 | 0.15 | slew at 1500 ps, 0.5 fF (A=0) | 34.65 | 33.24 | delay at 5 ps, 0.5 fF (A=0) | model miss |
| slow_hot | luprox_inv_1 | A->Y fall | 0.06 | 0.16 | slew at 1500 ps, 0.5 fF | 109.83 | 21.27 | delay at 1500 ps, 0.5 fF | model miss |
| slow_hot | luprox_inv_1 | A->Y rise | 0.11 | 0.14 | slew at 5 ps, 0.5 fF | 42.26 | 36.05 | delay at 5 ps, 0.5 fF | model miss |
| slow_hot | luprox_nand2_1 | A->Y fall | 0.03 | 0.12 | slew at 1500 ps, 0.5 fF (B=1) | 67.53 | 48.71 | delay at 1500 ps, 0.5 fF (B=1) | model miss |
| slow_hot | luprox_nand2_1 | A->Y rise | 0.04 | 0.11 | slew at 150 ps, 8 fF (B=1) | 57.40 | 55.77 | delay at 5 ps, 0.5 fF (B=1) | model miss |
| slow_hot | luprox_nand2_1 | B->Y fall | 0.03 | 0.15 | slew at 1500 ps, 0.5 fF (A=1) | 78.16 | 48.72 | delay at 1500 ps, 0.5 fF (A=1) | model miss |
| slow_hot | luprox_nand2_1 | B->Y rise | 0.04 | 0.14 | slew at 5 ps, 0.5 fF (A=1) | 64.51 | 67.46 | slew at 5 ps, 0.5 fF (A=1) | model miss |
| slow_hot | luprox_nor2_1 | A->Y fall | 0.06 | 0.14 | slew at 150 ps, 8 fF (B=0) | 102.31 | 21.99 | delay at 1500 ps, 0.5 fF (B=0) | model miss |
| slow_hot | luprox_nor2_1 | A->Y rise | 0.02 | 0.13 | slew at 1500 ps, 0.5 fF (B=0) | 69.14 | 63.05 | delay at 5 ps, 0.5 fF (B=0) | model miss |
| slow_hot | luprox_nor2_1 | B->Y fall | 0.06 | 0.14 | slew at 5 ps, 0.5 fF (A=0) | 49.43 | 28.50 | delay at 1500 ps, 0.5 fF (A=0) | model miss |
| slow_hot | luprox_nor2_1 | B->Y rise | 0.02 | 0.10 | slew at 1500 ps, 0.5 fF (A=0) | 60.02 | 62.98 | slew at 5 ps, 0.5 fF (A=0) | model miss |
| fast_cold | luprox_inv_1 | A->Y fall | 0.21 | 0.28 | slew at 150 ps, 8 fF | 65.14 | 4.38 | delay at 1500 ps, 0.5 fF | model miss |
| fast_cold | luprox_inv_1 | A->Y rise | 0.05 | 0.21 | slew at 150 ps, 8 fF | 5.88 | 5.55 | delay at 5 ps, 0.5 fF | model miss |
| fast_cold | luprox_nand2_1 | A->Y fall | 0.07 | 0.20 | slew at 150 ps, 8 fF (B=1) | 93.24 | 14.24 | delay at 1500 ps, 0.5 fF (B=1) | model miss |
| fast_cold | luprox_nand2_1 | A->Y rise | 0.05 | 0.21 | slew at 150 ps, 8 fF (B=1) | 8.87 | 9.66 | slew at 5 ps, 0.5 fF (B=1) | model miss |
| fast_cold | luprox_nand2_1 | B->Y fall | 0.16 | 0.19 | slew at 1500 ps, 0.5 fF (A=1) | 93.07 | 14.24 | delay at 1500 ps, 0.5 fF (A=1) | model miss |
| fast_cold | luprox_nand2_1 | B->Y rise | 0.05 | 0.17 | slew at 150 ps, 8 fF (A=1) | 10.18 | 10.83 | slew at 5 ps, 0.5 fF (A=1) | model miss |
| fast_cold | luprox_nor2_1 | A->Y fall | 0.15 | 0.28 | slew at 150 ps, 8 fF (B=0) | 74.69 | 5.98 | delay at 1500 ps, 0.5 fF (B=0) | model miss |
| fast_cold | luprox_nor2_1 | A->Y rise | 0.03 | 0.15 | slew at 1500 ps, 0.5 fF (B=0) | 13.77 | 12.96 | delay at 5 ps, 0.5 fF (B=0) | model miss |
| fast_cold | luprox_nor2_1 | B->Y fall | 0.11 | 0.21 | slew at 1500 ps, 0.5 fF (A=0) | 78.86 | 8.26 | delay at 1500 ps, 0.5 fF (A=0) | model miss |
| fast_cold | luprox_nor2_1 | B->Y rise | 0.05 | 0.19 | slew at 1500 ps, 0.5 fF (A=0) | 12.83 | 13.02 | slew at 5 ps, 0.5 fF (A=0) | model miss |
| skew_np | luprox_inv_1 | A->Y fall | 0.06 | 0.17 | slew at 1500 ps, 0.5 fF | 14.23 | 17.55 | slew at 50 ps, 30 fF | model miss |
| skew_np | luprox_inv_1 | A->Y rise | 0.05 | 0.10 | slew at 1500 ps, 0.5 fF | 164.34 | 30.82 | delay at 1500 ps, 0.5 fF | model miss |
| skew_np | luprox_nand2_1 | A->Y fall | 0.03 | 0.13 | slew at 1500 ps, 0.5 fF (B=1) | 34.99 | 37.93 | slew at 5 ps, 0.5 fF (B=1) | model miss |
| skew_np | luprox_nand2_1 | A->Y rise | 0.04 | 0.09 | slew at 1500 ps, 0.5 fF (B=1) | 164.26 | 33.24 | delay at 1500 ps, 0.5 fF (B=1) | model miss |
| skew_np | luprox_nand2_1 | B->Y fall | 0.03 | 0.16 | slew at 1500 ps, 0.5 fF (A=1) | 42.05 | 37.94 | delay at 5 ps, 0.5 fF (A=1) | model miss |
| skew_np | luprox_nand2_1 | B->Y rise | 0.04 | 0.13 | slew at 5 ps, 0.5 fF (A=1) | 296.63 | 40.12 | delay at 1500 ps, 0.5 fF (A=1) | model miss |
| skew_np | luprox_nor2_1 | A->Y fall | 0.05 | 0.17 | slew at 150 ps, 8 fF (B=0) | 24.32 | 18.22 | delay at 1500 ps, 0.5 fF (B=0) | model miss |
| skew_np | luprox_nor2_1 | A->Y rise | 0.02 | 0.11 | slew at 1500 ps, 0.5 fF (B=0) | 257.07 | 59.07 | delay at 1500 ps, 0.5 fF (B=0) | model miss |
| skew_np | luprox_nor2_1 | B->Y fall | 0.06 | 0.17 | slew at 150 ps, 8 fF (A=0) | 19.43 | 21.51 | slew at 5 ps, 0.5 fF (A=0) | model miss |
| skew_np | luprox_nor2_1 | B->Y rise | 0.02 | 0.16 | slew at 1500 ps, 0.5 fF (A=0) | 319.12 | 59.17 | delay at 1500 ps, 0.5 fF (A=0) | model miss |
| skew_pn | luprox_inv_1 | A->Y fall | 0.39 | 0.25 | delay at 1500 ps, 0.5 fF | 39.15 | 7.32 | delay at 1500 ps, 0.5 fF | model miss |
| skew_pn | luprox_inv_1 | A->Y rise | 0.07 | 0.14 | slew at 150 ps, 8 fF | 7.92 | 8.01 | slew at 5 ps, 0.5 fF | model miss |
| skew_pn | luprox_nand2_1 | A->Y fall | 0.10 | 0.16 | slew at 150 ps, 8 fF (B=1) | 96.62 | 17.99 | delay at 1500 ps, 0.5 fF (B=1) | model miss |
| skew_pn | luprox_nand2_1 | A->Y rise | 0.06 | 0.14 | slew at 150 ps, 8 fF (B=1) | 11.65 | 14.50 | slew at 5 ps, 0.5 fF (B=1) | model miss |
| skew_pn | luprox_nand2_1 | B->Y fall | 0.13 | 0.16 | slew at 1500 ps, 0.5 fF (A=1) | 117.87 | 17.99 | delay at 1500 ps, 0.5 fF (A=1) | model miss |
| skew_pn | luprox_nand2_1 | B->Y rise | 0.07 | 0.12 | slew at 150 ps, 8 fF (A=1) | 8.04 | 12.75 | slew at 5 ps, 0.5 fF (A=1) | model miss |
| skew_pn | luprox_nor2_1 | A->Y fall | 0.31 | 0.22 | delay at 1500 ps, 0.5 fF (B=0) | 52.72 | 7.87 | delay at 1500 ps, 0.5 fF (B=0) | model miss |
| skew_pn | luprox_nor2_1 | A->Y rise | 0.04 | 0.10 | slew at 1500 ps, 0.5 fF (B=0) | 8.93 | 11.93 | slew at 5 ps, 0.5 fF (B=0) | model miss |
| skew_pn | luprox_nor2_1 | B->Y fall | 0.11 | 0.26 | slew at 150 ps, 8 fF (A=0) | 108.59 | 11.45 | delay at 1500 ps, 0.5 fF (A=0) | model miss |
| skew_pn | luprox_nor2_1 | B->Y rise | 0.03 | 0.11 | slew at 1500 ps, 0.5 fF (A=0) | 8.35 | 11.98 | slew at 5 ps, 0.5 fF (A=0) | model miss |

60 arcs at 6 corners from 360 entries in each simulation. 60 judged arcs miss a bound, and 0 arcs are left out. The largest solver error is 0.39 (skew_pn luprox_inv_1 A->Y fall, delay at 1500 ps, 0.5 fF), and the largest model error is 319.12 (skew_np luprox_nor2_1 B->Y rise, delay at 1500 ps, 0.5 fF (A=0)). The run took 53.3 s on 2 workers.

## Entries

Times in ps. Each share is the error of the entry against its bound.

| corner | cell | arc | side | input | load (fF) | delay solver | delay card | delay kit | slew solver | slew card | slew kit | solver delay | solver slew | model delay | model slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 21.188 | 21.186 | 11.879 | 16.428 | 16.427 | 7.025 | 0.01 | 0.01 | 7.76 | 7.83 |
| nominal | luprox_inv_1 | A->Y fall | - | 5 | 85 | 381.276 | 381.187 | 302.361 | 513.266 | 513.188 | 386.290 | 0.05 | 0.03 | 8.69 | 10.95 |
| nominal | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 112.462 | 112.528 | -20.329 | 160.333 | 160.164 | 125.813 | 0.12 | 0.21 | 110.71 | 9.10 |
| nominal | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 979.322 | 979.345 | 805.921 | 705.649 | 705.514 | 624.416 | 0.00 | 0.04 | 7.17 | 4.33 |
| nominal | luprox_inv_1 | A->Y fall | - | 150 | 8 | 112.321 | 112.364 | 87.285 | 74.130 | 74.051 | 61.328 | 0.08 | 0.21 | 9.58 | 6.92 |
| nominal | luprox_inv_1 | A->Y fall | - | 50 | 30 | 166.066 | 166.068 | 130.936 | 189.930 | 189.844 | 139.417 | 0.00 | 0.09 | 8.94 | 12.06 |
| nominal | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 38.532 | 38.532 | 19.176 | 32.666 | 32.651 | 15.335 | 0.00 | 0.08 | 16.13 | 14.43 |
| nominal | luprox_inv_1 | A->Y rise | - | 5 | 85 | 755.348 | 755.255 | 589.735 | 1016.035 | 1015.995 | 833.913 | 0.02 | 0.01 | 9.36 | 7.28 |
| nominal | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 282.909 | 282.945 | 234.666 | 199.476 | 199.359 | 142.825 | 0.03 | 0.12 | 6.86 | 13.19 |
| nominal | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1430.125 | 1430.144 | 1272.321 | 1074.781 | 1074.714 | 928.299 | 0.00 | 0.01 | 4.13 | 5.26 |
| nominal | luprox_inv_1 | A->Y rise | - | 150 | 8 | 164.941 | 164.989 | 135.031 | 122.239 | 122.160 | 95.330 | 0.06 | 0.13 | 7.40 | 9.38 |
| nominal | luprox_inv_1 | A->Y rise | - | 50 | 30 | 309.445 | 309.449 | 239.498 | 376.057 | 375.947 | 301.141 | 0.00 | 0.06 | 9.74 | 8.28 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 49.151 | 49.148 | 21.976 | 47.141 | 47.131 | 17.629 | 0.01 | 0.04 | 22.64 | 24.59 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 729.125 | 729.060 | 513.946 | 962.145 | 962.097 | 673.820 | 0.02 | 0.01 | 13.95 | 14.26 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 206.226 | 206.271 | 33.578 | 214.975 | 214.832 | 150.678 | 0.04 | 0.13 | 143.91 | 14.19 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1287.439 | 1287.447 | 1034.582 | 1049.096 | 1049.039 | 833.171 | 0.00 | 0.01 | 8.15 | 8.64 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 160.940 | 160.967 | 115.600 | 131.224 | 131.126 | 87.146 | 0.03 | 0.15 | 13.08 | 16.82 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 303.095 | 303.087 | 209.797 | 366.807 | 366.693 | 246.788 | 0.01 | 0.06 | 14.82 | 16.20 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 50.481 | 50.476 | 23.441 | 48.141 | 48.122 | 20.357 | 0.02 | 0.08 | 22.53 | 23.14 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 766.646 | 766.553 | 593.774 | 1031.489 | 1031.460 | 838.906 | 0.02 | 0.01 | 9.70 | 7.65 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 335.017 | 335.047 | 250.405 | 243.510 | 243.403 | 166.700 | 0.02 | 0.09 | 11.27 | 15.34 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1441.742 | 1441.761 | 1275.599 | 1087.717 | 1087.667 | 932.339 | 0.00 | 0.01 | 4.34 | 5.55 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 176.977 | 177.023 | 138.833 | 136.468 | 136.378 | 99.263 | 0.05 | 0.13 | 9.17 | 12.46 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 321.719 | 321.724 | 244.019 | 391.519 | 391.411 | 306.134 | 0.00 | 0.06 | 10.61 | 9.29 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 60.336 | 60.328 | 27.809 | 47.175 | 47.151 | 17.645 | 0.03 | 0.10 | 27.10 | 24.59 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 740.119 | 740.028 | 519.572 | 962.132 | 962.097 | 673.819 | 0.02 | 0.01 | 14.14 | 14.26 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 226.817 | 226.889 | 39.480 | 191.848 | 191.693 | 149.261 | 0.06 | 0.16 | 156.17 | 9.48 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1233.005 | 1233.005 | 925.495 | 1026.777 | 1026.695 | 776.382 | 0.00 | 0.02 | 11.08 | 10.75 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 171.354 | 171.341 | 113.038 | 129.961 | 129.896 | 82.130 | 0.02 | 0.10 | 17.19 | 19.39 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 316.002 | 315.990 | 214.671 | 366.781 | 366.691 | 246.790 | 0.01 | 0.05 | 15.73 | 16.19 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 68.896 | 68.898 | 34.484 | 63.097 | 63.059 | 29.940 | 0.00 | 0.12 | 28.68 | 27.60 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 788.085 | 787.990 | 604.944 | 1046.724 | 1046.687 | 849.262 | 0.02 | 0.01 | 10.09 | 7.75 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 423.357 | 423.420 | 323.814 | 255.293 | 255.155 | 178.631 | 0.03 | 0.11 | 10.25 | 14.28 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1463.409 | 1463.432 | 1287.814 | 1098.701 | 1098.638 | 939.372 | 0.00 | 0.01 | 4.55 | 5.65 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 196.729 | 196.787 | 150.395 | 150.325 | 150.249 | 106.784 | 0.06 | 0.10 | 10.28 | 13.57 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 341.194 | 341.204 | 254.590 | 406.478 | 406.367 | 316.163 | 0.01 | 0.05 | 11.34 | 9.51 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 25.331 | 25.327 | 13.799 | 21.963 | 21.954 | 9.182 | 0.02 | 0.04 | 9.61 | 10.64 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 385.262 | 385.162 | 304.150 | 518.763 | 518.719 | 388.451 | 0.05 | 0.02 | 8.88 | 11.18 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 140.324 | 140.381 | -10.453 | 183.284 | 183.111 | 141.017 | 0.08 | 0.19 | 125.69 | 9.95 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 985.706 | 985.728 | 809.234 | 708.015 | 707.899 | 625.165 | 0.00 | 0.03 | 7.27 | 4.41 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 117.872 | 117.912 | 90.612 | 77.462 | 77.388 | 62.066 | 0.07 | 0.19 | 10.04 | 8.23 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 170.757 | 170.763 | 133.248 | 195.436 | 195.373 | 141.575 | 0.01 | 0.06 | 9.38 | 12.67 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 91.800 | 91.802 | 44.853 | 92.577 | 92.525 | 47.264 | 0.00 | 0.11 | 34.89 | 31.92 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1528.151 | 1528.093 | 1258.629 | 2019.962 | 2019.941 | 1723.041 | 0.01 | 0.00 | 7.14 | 5.74 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 400.012 | 400.036 | 313.557 | 275.639 | 275.489 | 182.742 | 0.01 | 0.11 | 9.19 | 16.92 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 2118.522 | 2118.542 | 1858.724 | 2020.974 | 2020.956 | 1734.099 | 0.00 | 0.00 | 4.66 | 5.51 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 268.271 | 268.306 | 206.321 | 264.223 | 264.128 | 196.343 | 0.03 | 0.07 | 10.01 | 11.51 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 609.533 | 609.548 | 486.478 | 766.100 | 766.043 | 632.797 | 0.00 | 0.01 | 8.43 | 7.02 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 31.690 | 31.689 | 17.781 | 32.573 | 32.548 | 14.984 | 0.00 | 0.12 | 11.59 | 14.64 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 399.326 | 399.242 | 312.209 | 529.057 | 529.005 | 394.330 | 0.04 | 0.02 | 9.29 | 11.38 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 220.542 | 220.619 | 61.467 | 192.893 | 192.725 | 144.954 | 0.07 | 0.17 | 86.31 | 10.99 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 1002.894 | 1002.910 | 820.864 | 711.427 | 711.288 | 627.843 | 0.00 | 0.04 | 7.39 | 4.43 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 127.761 | 127.799 | 99.053 | 84.369 | 84.299 | 64.970 | 0.06 | 0.17 | 9.67 | 9.92 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 182.131 | 182.136 | 139.829 | 206.073 | 205.990 | 147.395 | 0.01 | 0.08 | 10.09 | 13.25 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 119.432 | 119.422 | 63.220 | 92.814 | 92.808 | 47.410 | 0.02 | 0.01 | 29.63 | 31.92 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1554.474 | 1554.379 | 1276.167 | 2019.962 | 2019.941 | 1723.041 | 0.01 | 0.00 | 7.27 | 5.74 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 444.749 | 444.791 | 318.676 | 235.790 | 235.629 | 187.915 | 0.02 | 0.14 | 13.19 | 8.46 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 2085.774 | 2085.780 | 1801.936 | 2022.683 | 2022.657 | 1734.562 | 0.00 | 0.00 | 5.25 | 5.54 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 305.631 | 305.632 | 226.113 | 264.358 | 264.246 | 196.605 | 0.00 | 0.08 | 11.72 | 11.47 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 640.959 | 640.965 | 507.575 | 766.096 | 766.044 | 632.797 | 0.00 | 0.01 | 8.76 | 7.02 |
| kit_point | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 18.183 | 18.181 | 10.611 | 14.593 | 14.590 | 6.521 | 0.01 | 0.01 | 6.31 | 6.72 |
| kit_point | luprox_inv_1 | A->Y fall | - | 5 | 85 | 335.341 | 335.251 | 282.574 | 457.984 | 457.910 | 363.431 | 0.05 | 0.03 | 6.21 | 8.67 |
| kit_point | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 96.689 | 96.736 | 14.418 | 159.393 | 159.256 | 145.632 | 0.10 | 0.17 | 68.60 | 3.12 |
| kit_point | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 908.487 | 908.507 | 774.086 | 678.000 | 677.879 | 610.315 | 0.00 | 0.04 | 5.79 | 3.69 |
| kit_point | luprox_inv_1 | A->Y fall | - | 150 | 8 | 103.601 | 103.640 | 83.041 | 70.921 | 70.839 | 60.433 | 0.08 | 0.23 | 8.27 | 5.74 |
| kit_point | luprox_inv_1 | A->Y fall | - | 50 | 30 | 147.765 | 147.771 | 122.974 | 169.431 | 169.350 | 131.104 | 0.01 | 0.10 | 6.72 | 9.72 |
| kit_point | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 31.767 | 31.766 | 14.981 | 27.947 | 27.934 | 12.768 | 0.01 | 0.07 | 13.99 | 12.64 |
| kit_point | luprox_inv_1 | A->Y rise | - | 5 | 85 | 639.738 | 639.650 | 481.652 | 874.619 | 874.581 | 702.854 | 0.03 | 0.01 | 10.93 | 8.14 |
| kit_point | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 246.003 | 246.024 | 125.967 | 195.092 | 194.992 | 163.539 | 0.02 | 0.10 | 31.77 | 6.41 |
| kit_point | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1305.914 | 1305.926 | 1072.455 | 964.961 | 964.886 | 875.835 | 0.00 | 0.02 | 7.26 | 3.39 |
| kit_point | luprox_inv_1 | A->Y rise | - | 150 | 8 | 148.351 | 148.391 | 113.614 | 108.195 | 108.124 | 89.414 | 0.05 | 0.13 | 10.20 | 6.98 |
| kit_point | luprox_inv_1 | A->Y rise | - | 50 | 30 | 264.264 | 264.268 | 196.212 | 323.616 | 323.508 | 253.705 | 0.00 | 0.07 | 11.56 | 9.17 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 42.238 | 42.236 | 19.375 | 41.596 | 41.577 | 15.872 | 0.01 | 0.09 | 19.05 | 21.42 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 642.293 | 642.231 | 472.183 | 854.165 | 854.116 | 620.349 | 0.02 | 0.01 | 12.00 | 12.56 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 183.151 | 183.187 | 66.256 | 209.276 | 209.115 | 166.545 | 0.04 | 0.15 | 58.83 | 8.52 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1192.368 | 1192.379 | 987.421 | 964.585 | 964.503 | 794.216 | 0.00 | 0.02 | 6.92 | 7.15 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 146.659 | 146.688 | 109.345 | 118.639 | 118.556 | 82.822 | 0.04 | 0.14 | 11.38 | 14.38 |
| kit_point | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 268.053 | 268.046 | 193.495 | 325.445 | 325.343 | 226.950 | 0.01 | 0.06 | 12.84 | 14.45 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 41.810 | 41.806 | 18.331 | 41.281 | 41.259 | 17.002 | 0.02 | 0.10 | 19.56 | 20.21 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 649.271 | 649.190 | 484.849 | 887.937 | 887.900 | 707.063 | 0.02 | 0.01 | 11.30 | 8.53 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 293.530 | 293.549 | 131.324 | 236.611 | 236.462 | 186.466 | 0.01 | 0.13 | 41.18 | 8.94 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1315.513 | 1315.523 | 1074.361 | 975.541 | 975.477 | 880.093 | 0.00 | 0.01 | 7.48 | 3.61 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 158.287 | 158.327 | 116.848 | 119.800 | 119.707 | 92.385 | 0.05 | 0.15 | 11.83 | 9.86 |
| kit_point | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 274.488 | 274.489 | 199.705 | 336.942 | 336.824 | 257.915 | 0.00 | 0.07 | 12.48 | 10.20 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 52.001 | 51.993 | 24.583 | 41.612 | 41.597 | 15.891 | 0.03 | 0.07 | 22.84 | 21.42 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 651.875 | 651.790 | 477.202 | 854.165 | 854.115 | 620.350 | 0.03 | 0.01 | 12.20 | 12.56 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 212.218 | 212.295 | 72.664 | 184.293 | 184.142 | 156.605 | 0.07 | 0.16 | 64.05 | 5.86 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1154.019 | 1154.018 | 906.762 | 933.408 | 933.309 | 731.077 | 0.00 | 0.02 | 9.09 | 9.22 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 156.477 | 156.470 | 108.240 | 116.416 | 116.334 | 76.760 | 0.01 | 0.14 | 14.85 | 17.19 |
| kit_point | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 279.522 | 279.511 | 198.042 | 325.467 | 325.344 | 226.951 | 0.01 | 0.08 | 13.71 | 14.45 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 56.285 | 56.284 | 26.354 | 53.298 | 53.280 | 24.234 | 0.00 | 0.07 | 24.94 | 24.21 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 666.183 | 666.085 | 493.118 | 900.080 | 900.043 | 714.792 | 0.03 | 0.01 | 11.69 | 8.64 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 369.850 | 369.880 | 188.694 | 245.362 | 245.224 | 181.951 | 0.02 | 0.11 | 32.01 | 11.59 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1332.677 | 1332.695 | 1084.995 | 982.970 | 982.894 | 884.001 | 0.00 | 0.02 | 7.61 | 3.73 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 173.894 | 173.942 | 125.701 | 129.726 | 129.616 | 96.736 | 0.06 | 0.17 | 12.79 | 11.33 |
| kit_point | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 290.015 | 290.023 | 207.624 | 348.863 | 348.742 | 265.393 | 0.01 | 0.07 | 13.23 | 10.47 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 21.820 | 21.817 | 12.408 | 19.531 | 19.524 | 8.554 | 0.02 | 0.03 | 7.84 | 9.14 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 338.844 | 338.749 | 284.256 | 462.920 | 462.847 | 365.462 | 0.06 | 0.03 | 6.39 | 8.88 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 121.984 | 122.030 | 16.168 | 181.142 | 181.004 | 154.712 | 0.08 | 0.15 | 88.22 | 5.66 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 914.261 | 914.278 | 776.880 | 680.311 | 680.172 | 611.411 | 0.00 | 0.04 | 5.90 | 3.75 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 108.707 | 108.744 | 86.085 | 73.663 | 73.588 | 61.246 | 0.07 | 0.20 | 8.77 | 6.72 |
| kit_point | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 151.812 | 151.822 | 125.080 | 174.344 | 174.286 | 133.136 | 0.01 | 0.07 | 7.13 | 10.30 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 75.943 | 75.945 | 34.248 | 78.794 | 78.758 | 38.931 | 0.00 | 0.09 | 34.75 | 33.19 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1299.019 | 1298.962 | 1010.097 | 1734.314 | 1734.298 | 1427.899 | 0.01 | 0.00 | 9.53 | 7.15 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 352.856 | 352.868 | 199.909 | 263.543 | 263.437 | 188.274 | 0.01 | 0.08 | 25.50 | 13.31 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1881.270 | 1881.286 | 1530.274 | 1745.004 | 1744.974 | 1483.684 | 0.00 | 0.00 | 7.65 | 5.87 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 234.593 | 234.631 | 168.262 | 226.055 | 225.953 | 165.620 | 0.03 | 0.09 | 13.15 | 12.14 |
| kit_point | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 519.227 | 519.241 | 390.086 | 657.254 | 657.200 | 524.203 | 0.01 | 0.02 | 11.04 | 8.46 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 27.129 | 27.128 | 16.105 | 28.556 | 28.540 | 13.988 | 0.01 | 0.08 | 9.19 | 12.13 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 350.384 | 350.303 | 291.245 | 471.472 | 471.407 | 370.949 | 0.05 | 0.03 | 6.76 | 9.03 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 192.489 | 192.548 | 77.330 | 187.528 | 187.353 | 151.883 | 0.06 | 0.19 | 49.66 | 7.78 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 929.770 | 929.791 | 787.469 | 682.394 | 682.274 | 614.140 | 0.00 | 0.04 | 6.02 | 3.70 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 117.985 | 118.027 | 94.028 | 78.676 | 78.593 | 64.092 | 0.07 | 0.21 | 8.51 | 7.54 |
| kit_point | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 161.266 | 161.271 | 130.916 | 183.215 | 183.143 | 138.563 | 0.01 | 0.08 | 7.73 | 10.72 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 99.221 | 99.211 | 48.645 | 79.041 | 79.013 | 39.120 | 0.02 | 0.07 | 34.65 | 33.24 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1321.143 | 1321.052 | 1023.769 | 1734.315 | 1734.298 | 1427.899 | 0.01 | 0.00 | 9.68 | 7.15 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 404.463 | 404.511 | 213.673 | 226.273 | 226.106 | 186.427 | 0.02 | 0.15 | 29.77 | 7.09 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1859.738 | 1859.742 | 1490.615 | 1743.661 | 1743.628 | 1464.046 | 0.00 | 0.00 | 8.25 | 6.37 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 266.398 | 266.391 | 182.835 | 226.326 | 226.202 | 164.161 | 0.01 | 0.11 | 15.23 | 12.60 |
| kit_point | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 546.241 | 546.250 | 406.976 | 657.250 | 657.201 | 524.203 | 0.00 | 0.02 | 11.41 | 8.46 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 37.862 | 37.863 | 17.490 | 29.458 | 29.444 | 10.620 | 0.01 | 0.07 | 16.98 | 15.69 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 5 | 85 | 690.183 | 690.090 | 438.333 | 919.431 | 919.385 | 575.021 | 0.03 | 0.01 | 19.14 | 19.96 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 273.466 | 273.536 | 63.690 | 198.947 | 198.786 | 131.608 | 0.05 | 0.16 | 109.83 | 17.01 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 1376.730 | 1376.747 | 1028.710 | 984.035 | 983.963 | 742.103 | 0.00 | 0.01 | 11.28 | 10.86 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 150 | 8 | 161.369 | 161.416 | 112.080 | 110.266 | 110.193 | 73.131 | 0.06 | 0.13 | 14.67 | 16.89 |
| slow_hot | luprox_inv_1 | A->Y fall | - | 50 | 30 | 286.788 | 286.791 | 183.165 | 340.235 | 340.127 | 207.638 | 0.00 | 0.06 | 18.86 | 21.27 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 77.349 | 77.390 | 26.684 | 63.923 | 63.879 | 20.614 | 0.11 | 0.14 | 42.26 | 36.05 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 5 | 85 | 1505.265 | 1505.161 | 773.820 | 1986.191 | 1986.170 | 1075.748 | 0.01 | 0.00 | 31.50 | 28.21 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 474.017 | 474.074 | 228.540 | 266.610 | 266.430 | 149.825 | 0.02 | 0.13 | 35.81 | 25.94 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 2223.791 | 2223.825 | 1443.061 | 1986.195 | 1986.171 | 1130.539 | 0.00 | 0.00 | 18.03 | 25.23 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 150 | 8 | 270.102 | 270.162 | 156.334 | 234.599 | 234.499 | 117.470 | 0.05 | 0.09 | 24.27 | 33.21 |
| slow_hot | luprox_inv_1 | A->Y rise | - | 50 | 30 | 598.920 | 598.935 | 308.585 | 735.025 | 734.974 | 389.012 | 0.00 | 0.01 | 31.36 | 29.64 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 93.097 | 93.084 | 35.612 | 87.489 | 87.468 | 29.011 | 0.03 | 0.05 | 47.89 | 48.71 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 1367.645 | 1367.571 | 806.339 | 1786.728 | 1786.703 | 1072.942 | 0.01 | 0.00 | 23.20 | 22.17 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 408.253 | 408.311 | 134.944 | 277.061 | 276.889 | 165.776 | 0.03 | 0.12 | 67.53 | 22.34 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1981.192 | 1981.212 | 1361.803 | 1790.188 | 1790.160 | 1145.406 | 0.00 | 0.00 | 15.16 | 18.76 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 262.155 | 262.194 | 154.813 | 238.666 | 238.568 | 124.861 | 0.03 | 0.08 | 23.12 | 30.36 |
| slow_hot | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 556.032 | 556.036 | 321.215 | 681.047 | 680.984 | 393.621 | 0.00 | 0.02 | 24.37 | 24.33 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 101.146 | 101.142 | 32.268 | 94.144 | 94.104 | 27.184 | 0.01 | 0.08 | 57.40 | 55.77 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 1527.254 | 1527.146 | 778.966 | 2016.409 | 2016.389 | 1082.289 | 0.01 | 0.00 | 32.02 | 28.77 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 552.419 | 552.477 | 248.942 | 315.700 | 315.535 | 177.327 | 0.02 | 0.10 | 40.64 | 25.98 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 2248.333 | 2248.363 | 1448.185 | 2016.414 | 2016.389 | 1135.881 | 0.00 | 0.00 | 18.42 | 25.84 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 294.996 | 295.051 | 161.952 | 264.862 | 264.721 | 123.090 | 0.04 | 0.11 | 27.40 | 38.35 |
| slow_hot | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 623.087 | 623.093 | 314.691 | 765.256 | 765.190 | 395.554 | 0.00 | 0.02 | 32.67 | 31.15 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 113.262 | 113.250 | 44.554 | 87.534 | 87.484 | 29.023 | 0.02 | 0.11 | 51.39 | 48.72 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 1387.565 | 1387.468 | 814.950 | 1786.725 | 1786.703 | 1072.942 | 0.01 | 0.00 | 23.42 | 22.17 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 443.175 | 443.252 | 132.518 | 223.134 | 222.966 | 163.813 | 0.03 | 0.15 | 78.16 | 12.04 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1933.467 | 1933.473 | 1249.701 | 1792.532 | 1792.502 | 1125.547 | 0.00 | 0.00 | 18.24 | 19.75 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 285.674 | 285.661 | 157.419 | 238.709 | 238.580 | 123.917 | 0.01 | 0.11 | 27.16 | 30.84 |
| slow_hot | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 579.106 | 579.104 | 330.611 | 681.042 | 680.985 | 393.621 | 0.00 | 0.02 | 25.05 | 24.34 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 139.054 | 139.063 | 47.375 | 122.367 | 122.282 | 40.439 | 0.01 | 0.14 | 64.51 | 67.46 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 1571.897 | 1571.797 | 795.369 | 2046.120 | 2046.105 | 1096.493 | 0.01 | 0.00 | 32.54 | 28.87 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 673.088 | 673.161 | 340.649 | 319.503 | 319.283 | 195.743 | 0.02 | 0.14 | 32.54 | 21.04 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 2291.095 | 2291.131 | 1464.954 | 2046.125 | 2046.105 | 1147.224 | 0.00 | 0.00 | 18.80 | 26.12 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 334.278 | 334.346 | 177.762 | 293.206 | 293.056 | 135.062 | 0.04 | 0.10 | 29.36 | 38.99 |
| slow_hot | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 662.612 | 662.621 | 329.391 | 794.082 | 794.043 | 409.275 | 0.00 | 0.01 | 33.72 | 31.34 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 45.322 | 45.317 | 20.299 | 39.356 | 39.346 | 13.903 | 0.02 | 0.05 | 20.85 | 21.20 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 697.196 | 697.098 | 440.935 | 929.332 | 929.289 | 578.282 | 0.03 | 0.01 | 19.37 | 20.23 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 316.666 | 316.726 | 77.832 | 223.419 | 223.261 | 150.061 | 0.04 | 0.14 | 102.31 | 16.26 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 1385.929 | 1385.946 | 1032.998 | 991.276 | 991.206 | 743.131 | 0.00 | 0.01 | 11.39 | 11.13 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 170.207 | 170.255 | 116.235 | 119.252 | 119.167 | 74.604 | 0.06 | 0.14 | 15.49 | 19.91 |
| slow_hot | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 294.892 | 294.890 | 186.684 | 350.152 | 350.031 | 210.903 | 0.00 | 0.07 | 19.32 | 21.99 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 190.659 | 190.674 | 62.026 | 183.890 | 183.791 | 63.564 | 0.02 | 0.11 | 69.14 | 63.05 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 3095.842 | 3095.777 | 1628.023 | 4026.909 | 4026.900 | 2210.797 | 0.00 | 0.00 | 30.05 | 27.38 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 650.799 | 650.835 | 321.148 | 378.831 | 378.585 | 201.561 | 0.01 | 0.13 | 34.22 | 29.28 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 3727.786 | 3727.815 | 2212.562 | 4026.905 | 4026.900 | 2210.852 | 0.00 | 0.00 | 22.83 | 27.38 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 495.444 | 495.495 | 251.504 | 526.302 | 526.246 | 254.851 | 0.02 | 0.02 | 32.34 | 35.50 |
| slow_hot | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 1221.654 | 1221.675 | 626.243 | 1526.883 | 1526.859 | 813.913 | 0.00 | 0.00 | 31.69 | 29.20 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 56.545 | 56.546 | 27.555 | 58.182 | 58.142 | 23.942 | 0.01 | 0.14 | 24.16 | 28.50 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 723.220 | 723.129 | 454.163 | 947.146 | 947.114 | 588.358 | 0.02 | 0.01 | 19.74 | 20.33 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 419.804 | 419.882 | 169.114 | 230.115 | 229.959 | 164.130 | 0.04 | 0.14 | 49.43 | 13.37 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 1408.786 | 1408.805 | 1047.636 | 1003.969 | 1003.902 | 748.708 | 0.00 | 0.01 | 11.49 | 11.36 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 186.501 | 186.558 | 126.620 | 136.802 | 136.717 | 81.402 | 0.06 | 0.12 | 15.78 | 22.65 |
| slow_hot | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 316.208 | 316.209 | 197.466 | 368.573 | 368.490 | 220.794 | 0.00 | 0.05 | 20.04 | 22.30 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 243.684 | 243.662 | 87.006 | 184.285 | 184.189 | 63.747 | 0.02 | 0.10 | 60.02 | 62.98 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 3147.161 | 3147.053 | 1652.169 | 4026.908 | 4026.899 | 2210.797 | 0.01 | 0.00 | 30.16 | 27.38 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 737.037 | 737.064 | 312.808 | 291.406 | 291.255 | 213.236 | 0.01 | 0.10 | 45.21 | 12.20 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 3740.116 | 3740.121 | 2131.612 | 4026.907 | 4026.899 | 2213.811 | 0.00 | 0.00 | 25.15 | 27.30 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 564.798 | 564.835 | 278.875 | 526.344 | 526.269 | 254.940 | 0.01 | 0.03 | 34.18 | 35.48 |
| slow_hot | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 1279.280 | 1279.296 | 654.225 | 1526.875 | 1526.859 | 813.913 | 0.00 | 0.00 | 31.85 | 29.20 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 13.778 | 13.776 | 9.100 | 10.688 | 10.689 | 5.432 | 0.01 | 0.00 | 3.90 | 4.38 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 5 | 85 | 247.171 | 247.081 | 239.927 | 334.983 | 334.890 | 304.725 | 0.07 | 0.06 | 0.99 | 3.30 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 40.234 | 40.276 | -42.208 | 143.830 | 143.629 | 135.740 | 0.21 | 0.28 | 65.14 | 1.94 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 729.623 | 729.642 | 683.558 | 600.458 | 600.309 | 567.032 | 0.01 | 0.05 | 2.25 | 1.96 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 150 | 8 | 83.546 | 83.590 | 73.365 | 63.160 | 63.070 | 56.084 | 0.10 | 0.28 | 4.65 | 4.15 |
| fast_cold | luprox_inv_1 | A->Y fall | - | 50 | 30 | 113.046 | 113.055 | 106.617 | 123.904 | 123.861 | 109.907 | 0.02 | 0.07 | 2.01 | 4.23 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 21.856 | 21.854 | 14.800 | 19.040 | 19.032 | 12.373 | 0.01 | 0.04 | 5.88 | 5.55 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 5 | 85 | 433.224 | 433.134 | 484.193 | 594.960 | 594.905 | 698.431 | 0.04 | 0.02 | 3.52 | 4.94 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 191.198 | 191.218 | 185.690 | 160.506 | 160.368 | 161.701 | 0.02 | 0.17 | 0.99 | 0.27 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1059.382 | 1059.399 | 1127.327 | 765.411 | 765.310 | 847.354 | 0.00 | 0.03 | 2.01 | 3.23 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 150 | 8 | 119.115 | 119.147 | 118.636 | 83.149 | 83.060 | 86.378 | 0.05 | 0.21 | 0.14 | 1.28 |
| fast_cold | luprox_inv_1 | A->Y rise | - | 50 | 30 | 184.781 | 184.790 | 198.396 | 220.159 | 220.075 | 251.903 | 0.01 | 0.08 | 2.29 | 4.21 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 30.370 | 30.368 | 15.698 | 29.573 | 29.558 | 12.473 | 0.01 | 0.07 | 12.23 | 14.24 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 456.862 | 456.788 | 381.868 | 605.955 | 605.883 | 495.334 | 0.03 | 0.02 | 6.54 | 7.44 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 112.233 | 112.273 | 0.381 | 179.434 | 179.287 | 153.606 | 0.07 | 0.16 | 93.24 | 5.57 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 949.383 | 949.392 | 860.142 | 785.624 | 785.501 | 707.745 | 0.00 | 0.03 | 3.46 | 3.66 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 116.515 | 116.542 | 95.268 | 92.224 | 92.133 | 72.925 | 0.05 | 0.20 | 7.44 | 8.78 |
| fast_cold | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 194.618 | 194.615 | 159.323 | 230.942 | 230.829 | 181.077 | 0.00 | 0.10 | 7.38 | 9.16 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 28.803 | 28.799 | 18.154 | 28.110 | 28.096 | 16.506 | 0.02 | 0.07 | 8.87 | 9.66 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 439.786 | 439.701 | 487.458 | 604.022 | 603.965 | 702.541 | 0.04 | 0.02 | 3.27 | 4.68 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 221.334 | 221.355 | 196.864 | 194.265 | 194.107 | 182.699 | 0.02 | 0.16 | 4.15 | 2.08 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1066.748 | 1066.765 | 1129.716 | 771.880 | 771.791 | 850.939 | 0.00 | 0.02 | 1.86 | 3.10 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 126.008 | 126.037 | 121.656 | 89.914 | 89.821 | 89.386 | 0.05 | 0.21 | 1.20 | 0.16 |
| fast_cold | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 191.784 | 191.787 | 201.893 | 229.233 | 229.137 | 256.014 | 0.00 | 0.08 | 1.67 | 3.50 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 37.468 | 37.461 | 19.979 | 29.589 | 29.580 | 12.490 | 0.04 | 0.04 | 14.57 | 14.24 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 463.791 | 463.714 | 386.013 | 605.954 | 605.882 | 495.334 | 0.03 | 0.02 | 6.71 | 7.44 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 126.877 | 126.979 | 15.294 | 166.176 | 166.015 | 144.933 | 0.16 | 0.19 | 93.07 | 4.85 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 910.630 | 910.635 | 794.589 | 738.419 | 738.311 | 633.330 | 0.00 | 0.03 | 4.87 | 5.53 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 122.090 | 122.099 | 94.164 | 87.935 | 87.864 | 65.502 | 0.02 | 0.16 | 9.89 | 11.38 |
| fast_cold | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 202.667 | 202.658 | 162.682 | 230.924 | 230.829 | 181.077 | 0.01 | 0.08 | 8.19 | 9.16 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 38.725 | 38.723 | 26.510 | 36.643 | 36.631 | 23.635 | 0.01 | 0.06 | 10.18 | 10.83 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 451.244 | 451.147 | 495.627 | 612.503 | 612.450 | 710.269 | 0.04 | 0.02 | 2.99 | 4.59 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 280.551 | 280.587 | 253.742 | 200.672 | 200.544 | 182.388 | 0.03 | 0.13 | 3.53 | 3.32 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1081.148 | 1081.163 | 1139.995 | 774.822 | 774.733 | 855.039 | 0.00 | 0.02 | 1.72 | 3.13 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 136.741 | 136.775 | 130.428 | 94.979 | 94.896 | 93.869 | 0.05 | 0.17 | 1.62 | 0.36 |
| fast_cold | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 202.513 | 202.522 | 209.943 | 237.618 | 237.520 | 263.494 | 0.01 | 0.08 | 1.18 | 3.29 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 16.541 | 16.538 | 10.590 | 14.299 | 14.294 | 7.117 | 0.01 | 0.02 | 4.96 | 5.98 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 249.816 | 249.723 | 241.328 | 338.577 | 338.499 | 306.409 | 0.07 | 0.05 | 1.16 | 3.49 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 54.953 | 54.995 | -34.637 | 162.316 | 162.126 | 144.283 | 0.15 | 0.23 | 74.69 | 4.12 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 734.339 | 734.356 | 686.324 | 602.883 | 602.756 | 567.837 | 0.00 | 0.04 | 2.33 | 2.05 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 88.066 | 88.108 | 76.126 | 65.141 | 65.051 | 56.851 | 0.10 | 0.28 | 5.25 | 4.81 |
| fast_cold | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 116.117 | 116.125 | 108.345 | 127.521 | 127.471 | 111.590 | 0.01 | 0.08 | 2.39 | 4.74 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 50.551 | 50.552 | 34.032 | 52.907 | 52.875 | 37.324 | 0.01 | 0.12 | 13.77 | 12.96 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 864.732 | 864.676 | 1021.282 | 1158.932 | 1158.900 | 1421.223 | 0.01 | 0.01 | 5.11 | 6.15 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 273.115 | 273.127 | 253.582 | 206.031 | 205.874 | 189.057 | 0.01 | 0.15 | 2.57 | 2.97 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 1428.155 | 1428.161 | 1590.445 | 1221.265 | 1221.212 | 1462.474 | 0.00 | 0.01 | 3.40 | 5.50 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 172.986 | 173.014 | 173.864 | 153.309 | 153.225 | 162.502 | 0.03 | 0.11 | 0.16 | 1.90 |
| fast_cold | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 350.647 | 350.647 | 395.390 | 439.401 | 439.320 | 520.819 | 0.00 | 0.04 | 3.77 | 5.22 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 20.748 | 20.746 | 13.202 | 21.064 | 21.052 | 11.136 | 0.01 | 0.06 | 6.29 | 8.26 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 258.429 | 258.339 | 246.900 | 345.093 | 345.024 | 310.420 | 0.07 | 0.04 | 1.54 | 3.72 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 115.017 | 115.082 | 20.452 | 165.778 | 165.602 | 136.371 | 0.11 | 0.21 | 78.86 | 7.15 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 748.914 | 748.938 | 695.691 | 604.873 | 604.736 | 569.534 | 0.01 | 0.05 | 2.55 | 2.06 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 97.264 | 97.306 | 83.166 | 67.838 | 67.767 | 58.854 | 0.09 | 0.21 | 5.67 | 5.05 |
| fast_cold | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 123.223 | 123.233 | 112.970 | 134.246 | 134.183 | 115.600 | 0.01 | 0.09 | 3.03 | 5.36 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 66.487 | 66.479 | 48.000 | 53.121 | 53.098 | 37.472 | 0.02 | 0.09 | 12.83 | 13.02 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 879.665 | 879.572 | 1034.504 | 1158.935 | 1158.900 | 1421.223 | 0.02 | 0.01 | 4.99 | 6.15 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 290.574 | 290.651 | 282.736 | 198.367 | 198.175 | 181.221 | 0.05 | 0.19 | 0.93 | 3.12 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 1391.098 | 1391.095 | 1572.889 | 1202.699 | 1202.634 | 1445.869 | 0.00 | 0.01 | 3.85 | 5.61 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 192.966 | 192.952 | 190.023 | 151.914 | 151.870 | 161.304 | 0.02 | 0.06 | 0.51 | 1.95 |
| fast_cold | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 369.729 | 369.721 | 412.082 | 439.420 | 439.320 | 520.820 | 0.00 | 0.05 | 3.43 | 5.22 |
| skew_np | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 28.152 | 28.149 | 13.996 | 23.232 | 23.227 | 8.802 | 0.01 | 0.02 | 11.79 | 12.02 |
| skew_np | luprox_inv_1 | A->Y fall | - | 5 | 85 | 535.080 | 534.987 | 374.925 | 730.978 | 730.935 | 490.857 | 0.03 | 0.01 | 14.23 | 16.30 |
| skew_np | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 257.600 | 257.649 | 180.999 | 184.747 | 184.594 | 163.404 | 0.04 | 0.17 | 14.12 | 4.32 |
| skew_np | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 1216.160 | 1216.178 | 958.293 | 839.280 | 839.212 | 678.282 | 0.00 | 0.02 | 8.97 | 7.91 |
| skew_np | luprox_inv_1 | A->Y fall | - | 150 | 8 | 137.998 | 138.037 | 102.409 | 92.086 | 92.019 | 67.534 | 0.06 | 0.14 | 11.60 | 12.09 |
| skew_np | luprox_inv_1 | A->Y fall | - | 50 | 30 | 225.872 | 225.871 | 158.522 | 270.411 | 270.290 | 177.071 | 0.00 | 0.09 | 14.16 | 17.55 |
| skew_np | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 42.404 | 42.402 | 13.520 | 37.743 | 37.728 | 11.997 | 0.01 | 0.07 | 24.07 | 21.44 |
| skew_np | luprox_inv_1 | A->Y rise | - | 5 | 85 | 854.750 | 854.663 | 417.374 | 1176.821 | 1176.798 | 625.556 | 0.02 | 0.00 | 34.92 | 29.37 |
| skew_np | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 205.268 | 205.293 | -52.233 | 230.546 | 230.429 | 167.787 | 0.02 | 0.10 | 164.34 | 12.44 |
| skew_np | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1481.226 | 1481.243 | 856.028 | 1234.769 | 1234.715 | 885.625 | 0.00 | 0.01 | 24.35 | 13.14 |
| skew_np | luprox_inv_1 | A->Y rise | - | 150 | 8 | 173.201 | 173.243 | 92.348 | 140.836 | 140.767 | 90.650 | 0.05 | 0.10 | 29.20 | 18.43 |
| skew_np | luprox_inv_1 | A->Y rise | - | 50 | 30 | 345.260 | 345.262 | 169.321 | 435.464 | 435.388 | 226.215 | 0.00 | 0.03 | 34.64 | 30.82 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 69.685 | 69.681 | 27.692 | 68.292 | 68.250 | 22.730 | 0.01 | 0.12 | 34.99 | 37.93 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 1066.589 | 1066.509 | 666.220 | 1411.280 | 1411.248 | 884.208 | 0.01 | 0.00 | 20.03 | 19.87 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 370.452 | 370.479 | 257.896 | 252.030 | 251.871 | 190.227 | 0.01 | 0.13 | 14.55 | 10.80 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1675.701 | 1675.716 | 1240.960 | 1434.177 | 1434.134 | 979.585 | 0.00 | 0.01 | 11.68 | 15.47 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 213.683 | 213.713 | 137.204 | 187.598 | 187.504 | 105.305 | 0.03 | 0.10 | 18.59 | 26.02 |
| skew_np | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 435.655 | 435.654 | 267.416 | 537.336 | 537.273 | 323.560 | 0.00 | 0.02 | 20.97 | 22.02 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 55.389 | 55.384 | 16.311 | 55.688 | 55.664 | 15.780 | 0.02 | 0.08 | 32.56 | 33.24 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 867.208 | 867.120 | 419.823 | 1194.765 | 1194.729 | 629.259 | 0.02 | 0.01 | 35.51 | 29.95 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 265.443 | 265.467 | -67.587 | 277.183 | 277.054 | 195.824 | 0.02 | 0.09 | 164.26 | 13.83 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1494.487 | 1494.502 | 854.254 | 1250.007 | 1249.967 | 893.324 | 0.00 | 0.01 | 24.98 | 13.31 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 186.740 | 186.780 | 95.526 | 157.553 | 157.497 | 93.099 | 0.04 | 0.07 | 31.84 | 23.06 |
| skew_np | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 358.627 | 358.622 | 172.194 | 453.386 | 453.316 | 229.955 | 0.00 | 0.03 | 36.09 | 32.38 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 85.065 | 85.055 | 34.598 | 68.304 | 68.264 | 22.742 | 0.02 | 0.12 | 42.05 | 37.94 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 1081.699 | 1081.603 | 672.840 | 1411.275 | 1411.248 | 884.208 | 0.02 | 0.00 | 20.25 | 19.87 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 410.118 | 410.187 | 241.012 | 205.410 | 205.245 | 173.462 | 0.03 | 0.16 | 23.40 | 6.11 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1652.318 | 1652.321 | 1156.017 | 1429.366 | 1429.325 | 946.263 | 0.00 | 0.01 | 14.31 | 17.02 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 232.288 | 232.273 | 138.365 | 187.707 | 187.630 | 102.727 | 0.01 | 0.08 | 22.62 | 27.55 |
| skew_np | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 453.741 | 453.738 | 274.401 | 537.345 | 537.273 | 323.560 | 0.00 | 0.03 | 21.79 | 22.02 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 73.160 | 73.160 | 22.529 | 70.443 | 70.397 | 22.248 | 0.00 | 0.13 | 42.19 | 40.12 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 888.965 | 888.871 | 427.066 | 1209.622 | 1209.594 | 635.735 | 0.02 | 0.00 | 36.04 | 30.09 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 351.072 | 351.119 | -4.833 | 281.841 | 281.700 | 183.713 | 0.03 | 0.10 | 296.63 | 17.78 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1515.702 | 1515.720 | 865.345 | 1260.816 | 1260.764 | 895.181 | 0.00 | 0.01 | 25.05 | 13.61 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 205.787 | 205.830 | 103.945 | 171.210 | 171.116 | 96.054 | 0.04 | 0.11 | 32.67 | 26.05 |
| skew_np | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 378.094 | 378.097 | 178.815 | 467.862 | 467.780 | 236.204 | 0.00 | 0.04 | 37.15 | 32.68 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 33.912 | 33.907 | 16.526 | 31.120 | 31.104 | 11.638 | 0.03 | 0.08 | 14.48 | 16.22 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 540.623 | 540.523 | 377.292 | 738.853 | 738.815 | 493.641 | 0.04 | 0.01 | 14.42 | 16.56 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 290.780 | 290.826 | 168.144 | 208.955 | 208.814 | 172.136 | 0.03 | 0.14 | 24.32 | 7.10 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 1223.162 | 1223.175 | 959.990 | 844.404 | 844.329 | 680.891 | 0.00 | 0.02 | 9.14 | 8.00 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 144.753 | 144.790 | 105.848 | 98.384 | 98.300 | 68.714 | 0.05 | 0.17 | 12.26 | 14.35 |
| skew_np | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 232.313 | 232.312 | 161.541 | 278.256 | 278.168 | 179.855 | 0.00 | 0.06 | 14.60 | 18.22 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 100.891 | 100.889 | 29.780 | 108.029 | 107.976 | 37.090 | 0.00 | 0.10 | 59.26 | 59.07 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1726.876 | 1726.821 | 852.314 | 2343.748 | 2343.733 | 1256.434 | 0.01 | 0.00 | 34.20 | 28.85 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 337.837 | 337.849 | 29.371 | 315.415 | 315.237 | 187.210 | 0.01 | 0.11 | 257.07 | 22.80 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 2266.181 | 2266.199 | 1254.268 | 2343.968 | 2343.944 | 1381.681 | 0.00 | 0.00 | 26.89 | 23.21 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 290.948 | 290.976 | 139.543 | 307.117 | 306.982 | 154.673 | 0.02 | 0.09 | 36.17 | 32.82 |
| skew_np | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 683.820 | 683.832 | 328.353 | 889.200 | 889.158 | 463.098 | 0.00 | 0.01 | 36.09 | 30.67 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 43.998 | 43.997 | 23.593 | 46.880 | 46.844 | 21.033 | 0.00 | 0.15 | 17.00 | 21.51 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 560.187 | 560.103 | 387.179 | 754.184 | 754.140 | 503.641 | 0.03 | 0.01 | 14.89 | 16.58 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 377.577 | 377.628 | 238.589 | 221.818 | 221.650 | 188.057 | 0.03 | 0.15 | 19.43 | 5.95 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 1241.465 | 1241.481 | 972.634 | 854.201 | 854.118 | 686.797 | 0.00 | 0.02 | 9.21 | 8.12 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 158.183 | 158.229 | 115.468 | 111.633 | 111.537 | 75.277 | 0.06 | 0.17 | 12.34 | 16.06 |
| skew_np | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 248.538 | 248.541 | 170.027 | 293.810 | 293.690 | 189.581 | 0.00 | 0.08 | 15.39 | 18.31 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 133.612 | 133.597 | 42.890 | 108.445 | 108.401 | 37.392 | 0.02 | 0.08 | 70.50 | 59.17 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1758.583 | 1758.494 | 864.882 | 2343.749 | 2343.732 | 1256.434 | 0.01 | 0.00 | 34.44 | 28.85 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 405.800 | 405.831 | 22.883 | 261.114 | 260.912 | 203.985 | 0.02 | 0.16 | 319.12 | 9.30 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 2242.457 | 2242.463 | 1162.515 | 2345.129 | 2345.109 | 1346.641 | 0.00 | 0.00 | 30.97 | 24.72 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 334.048 | 334.035 | 146.448 | 307.184 | 307.106 | 152.014 | 0.01 | 0.05 | 42.70 | 34.01 |
| skew_np | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 720.360 | 720.365 | 342.629 | 889.198 | 889.159 | 463.099 | 0.00 | 0.01 | 36.75 | 30.67 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 17.683 | 17.681 | 10.881 | 13.054 | 13.051 | 6.215 | 0.01 | 0.02 | 5.67 | 5.70 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 5 | 85 | 304.872 | 304.769 | 270.257 | 404.849 | 404.767 | 340.255 | 0.07 | 0.04 | 4.26 | 6.32 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | 17.983 | 18.061 | -103.533 | 149.199 | 149.028 | 126.036 | 0.39 | 0.23 | 39.15 | 6.08 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 834.235 | 834.259 | 743.507 | 644.468 | 644.317 | 589.174 | 0.01 | 0.05 | 4.07 | 3.12 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 150 | 8 | 96.857 | 96.905 | 81.063 | 66.737 | 66.652 | 57.479 | 0.10 | 0.25 | 6.51 | 5.32 |
| skew_pn | luprox_inv_1 | A->Y fall | - | 50 | 30 | 136.239 | 136.247 | 118.831 | 149.867 | 149.796 | 122.824 | 0.01 | 0.09 | 4.89 | 7.32 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 39.269 | 39.268 | 30.538 | 32.022 | 32.010 | 22.396 | 0.00 | 0.06 | 7.27 | 8.01 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 5 | 85 | 758.001 | 757.892 | 957.915 | 997.997 | 997.964 | 1261.195 | 0.03 | 0.01 | 6.96 | 6.96 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 397.941 | 397.989 | 521.979 | 192.458 | 192.332 | 164.901 | 0.02 | 0.13 | 7.92 | 5.55 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1497.429 | 1497.454 | 1792.857 | 1034.266 | 1034.194 | 1262.349 | 0.00 | 0.01 | 5.49 | 6.02 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 150 | 8 | 171.538 | 171.597 | 191.806 | 118.684 | 118.603 | 132.382 | 0.07 | 0.14 | 3.51 | 3.47 |
| skew_pn | luprox_inv_1 | A->Y rise | - | 50 | 30 | 312.780 | 312.788 | 380.564 | 369.345 | 369.238 | 454.908 | 0.01 | 0.06 | 5.94 | 6.28 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 39.025 | 39.022 | 19.198 | 36.704 | 36.683 | 15.095 | 0.01 | 0.11 | 16.52 | 17.99 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 564.356 | 564.281 | 443.631 | 741.135 | 741.083 | 575.010 | 0.03 | 0.01 | 9.07 | 9.63 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 101.927 | 101.978 | -53.708 | 198.257 | 198.115 | 151.109 | 0.10 | 0.14 | 96.62 | 10.37 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1087.096 | 1087.114 | 943.417 | 881.280 | 881.187 | 761.141 | 0.00 | 0.02 | 5.08 | 5.26 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 135.217 | 135.247 | 106.042 | 106.062 | 105.979 | 78.546 | 0.04 | 0.16 | 9.18 | 11.64 |
| skew_pn | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 238.271 | 238.266 | 183.364 | 282.822 | 282.717 | 210.651 | 0.00 | 0.07 | 9.98 | 11.40 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 51.704 | 51.700 | 37.721 | 47.217 | 47.192 | 29.798 | 0.01 | 0.10 | 11.65 | 14.50 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 769.631 | 769.510 | 964.799 | 1013.187 | 1013.141 | 1268.578 | 0.03 | 0.01 | 6.75 | 6.71 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 450.994 | 451.038 | 554.192 | 232.775 | 232.664 | 186.578 | 0.02 | 0.10 | 6.20 | 8.23 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1509.033 | 1509.057 | 1798.841 | 1047.479 | 1047.421 | 1269.561 | 0.00 | 0.01 | 5.37 | 5.83 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 183.559 | 183.615 | 197.913 | 133.145 | 133.051 | 139.766 | 0.06 | 0.14 | 2.41 | 1.60 |
| skew_pn | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 325.509 | 325.507 | 388.261 | 384.528 | 384.410 | 462.290 | 0.00 | 0.06 | 5.39 | 5.62 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 48.019 | 48.011 | 24.501 | 36.720 | 36.707 | 15.118 | 0.03 | 0.07 | 19.59 | 17.99 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 573.209 | 573.115 | 448.820 | 741.143 | 741.084 | 575.011 | 0.03 | 0.02 | 9.23 | 9.63 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 120.289 | 120.366 | -21.078 | 183.546 | 183.397 | 142.675 | 0.13 | 0.16 | 117.87 | 9.51 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 1013.403 | 1013.408 | 833.665 | 845.023 | 844.928 | 697.407 | 0.00 | 0.02 | 7.19 | 7.05 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 140.976 | 140.974 | 102.407 | 103.591 | 103.544 | 72.716 | 0.00 | 0.09 | 12.55 | 14.13 |
| skew_pn | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 248.134 | 248.119 | 187.281 | 282.828 | 282.717 | 210.651 | 0.01 | 0.08 | 10.83 | 11.40 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 72.650 | 72.654 | 58.537 | 63.585 | 63.549 | 45.968 | 0.01 | 0.11 | 8.04 | 12.75 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 792.797 | 792.699 | 984.285 | 1030.062 | 1030.032 | 1286.572 | 0.02 | 0.01 | 6.49 | 6.65 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 545.731 | 545.844 | 660.627 | 244.915 | 244.782 | 200.094 | 0.04 | 0.11 | 5.79 | 7.44 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1533.190 | 1533.218 | 1820.988 | 1060.782 | 1060.710 | 1287.134 | 0.00 | 0.01 | 5.27 | 5.86 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 205.927 | 206.000 | 219.478 | 149.521 | 149.431 | 156.614 | 0.07 | 0.12 | 2.05 | 1.53 |
| skew_pn | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 346.899 | 346.915 | 407.087 | 401.181 | 401.059 | 479.736 | 0.01 | 0.06 | 4.93 | 5.47 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 20.984 | 20.980 | 12.459 | 17.412 | 17.410 | 8.094 | 0.02 | 0.01 | 7.10 | 7.76 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 308.036 | 307.941 | 271.746 | 409.224 | 409.125 | 342.134 | 0.06 | 0.05 | 4.44 | 6.53 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | 46.512 | 46.585 | -80.103 | 170.122 | 169.984 | 139.526 | 0.31 | 0.16 | 52.72 | 7.28 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 840.207 | 840.234 | 746.824 | 646.348 | 646.195 | 589.684 | 0.01 | 0.05 | 4.17 | 3.19 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 102.009 | 102.055 | 84.080 | 68.766 | 68.689 | 58.274 | 0.09 | 0.22 | 7.13 | 5.96 |
| skew_pn | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 139.989 | 139.997 | 120.717 | 154.234 | 154.156 | 124.703 | 0.01 | 0.10 | 5.32 | 7.87 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 94.993 | 94.998 | 74.929 | 89.841 | 89.806 | 66.135 | 0.01 | 0.08 | 8.93 | 11.93 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1547.518 | 1547.441 | 2072.820 | 1991.183 | 1991.161 | 2643.161 | 0.01 | 0.00 | 8.45 | 8.22 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 511.678 | 511.712 | 614.921 | 265.831 | 265.704 | 219.941 | 0.01 | 0.10 | 5.59 | 6.94 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 2207.019 | 2207.043 | 2835.793 | 1991.180 | 1991.156 | 2643.160 | 0.00 | 0.00 | 7.39 | 8.22 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 277.559 | 277.608 | 318.097 | 259.261 | 259.150 | 295.666 | 0.04 | 0.09 | 4.24 | 4.12 |
| skew_pn | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 619.705 | 619.724 | 795.002 | 754.293 | 754.247 | 966.567 | 0.01 | 0.01 | 7.35 | 7.32 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 25.216 | 25.215 | 14.548 | 25.092 | 25.074 | 11.887 | 0.01 | 0.09 | 8.89 | 10.99 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 318.885 | 318.783 | 277.989 | 416.436 | 416.345 | 345.666 | 0.06 | 0.04 | 4.89 | 6.82 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 122.985 | 123.052 | -7.257 | 172.365 | 172.224 | 128.187 | 0.11 | 0.16 | 108.59 | 11.45 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 855.780 | 855.806 | 756.205 | 647.162 | 647.021 | 589.705 | 0.01 | 0.04 | 4.39 | 3.24 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 111.084 | 111.132 | 90.798 | 72.218 | 72.124 | 59.445 | 0.09 | 0.26 | 7.46 | 7.11 |
| skew_pn | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 148.603 | 148.610 | 125.701 | 161.871 | 161.782 | 128.358 | 0.01 | 0.11 | 6.08 | 8.68 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 120.215 | 120.197 | 99.583 | 89.991 | 89.986 | 66.192 | 0.03 | 0.01 | 6.90 | 11.98 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1571.041 | 1570.928 | 2096.374 | 1991.180 | 1991.160 | 2643.161 | 0.01 | 0.00 | 8.35 | 8.22 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 558.708 | 558.773 | 668.626 | 215.922 | 215.805 | 164.029 | 0.02 | 0.11 | 5.48 | 10.52 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 2181.048 | 2181.058 | 2810.491 | 1991.276 | 1991.252 | 2643.161 | 0.00 | 0.00 | 7.47 | 8.22 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 313.245 | 313.261 | 349.223 | 259.327 | 259.202 | 295.667 | 0.01 | 0.10 | 3.43 | 4.11 |
| skew_pn | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 648.827 | 648.837 | 822.505 | 754.301 | 754.247 | 966.567 | 0.00 | 0.01 | 7.04 | 7.32 |
