# Playback at the signoff corners

Written by `luprox playback --corner nominal --models build/model_bsim4 --reference-step 1 --workers 8`.

Every arc, side state and input edge of the cells runs at each corner's temperature in the luprox solver on the BSIM4 model, in ngspice on the corner's luprox card, and in ngspice on the kit with the corner's threshold lines. The input is a straight ramp whose 20% to 80% time is the entry's transition. Delay is taken at 50% of the supply and slew from 20% to 80%. The solver runs at its own maximum step of 10 ps.

Both ngspice runs halve their maximum step case by case until a halving moves delay and slew by less than a tenth of the solver's bound. The first step is 1 ps for an entry whose bound is the 0.2 ps floor. An entry whose solver bound is 2 or 4 times the floor starts at 2 or 4 times that step, because ngspice's step error grows with the step. The card references settled with 18 at 0.5 ps, 9 at 1 ps, 33 at 2 ps, and the kit references with 1 at 0.25 ps, 17 at 0.5 ps, 9 at 1 ps, 33 at 2 ps.

The model files were written by:

- sky130_fd_pr__nfet_01v8: luprox fit at commit d5c6459: luprox fit --device all --workers 6 --model bsim4 --report build/reports/fit_bsim4.md
- sky130_fd_pr__pfet_01v8: luprox fit at commit d5c6459: luprox fit --device all --workers 6 --model bsim4 --report build/reports/fit_bsim4.md

The solver error is the solver against ngspice on the card, in shares of 0.5% or 0.2 ps, whichever is larger. The model error is ngspice on the card against ngspice on the kit, in shares of 3% or 1.2 ps, whichever is larger. A share above 1 is a miss. A cell that the exclusions leave out at a corner is run and reported, and its misses do not fail the run.

| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst model entry | result |
|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | 0.31 | 0.27 | delay at 1500 ps, 0.5 fF | 3.59 | 0.83 | delay at 1500 ps, 0.5 fF | model miss |
| nominal | luprox_inv_1 | A->Y rise | 0.05 | 0.24 | slew at 1500 ps, 0.5 fF | 7.22 | 7.38 | slew at 5 ps, 85 fF | model miss |
| nominal | luprox_nand2_1 | A->Y fall | 0.31 | 0.21 | delay at 1500 ps, 0.5 fF (B=1) | 0.81 | 0.87 | slew at 5 ps, 0.5 fF (B=1) | pass |
| nominal | luprox_nand2_1 | A->Y rise | 0.05 | 0.17 | slew at 1500 ps, 0.5 fF (B=1) | 7.23 | 7.41 | slew at 50 ps, 30 fF (B=1) | model miss |
| nominal | luprox_nand2_1 | B->Y fall | 0.34 | 0.23 | delay at 1500 ps, 0.5 fF (A=1) | 7.47 | 0.89 | delay at 1500 ps, 0.5 fF (A=1) | model miss |
| nominal | luprox_nand2_1 | B->Y rise | 0.06 | 0.17 | slew at 1500 ps, 0.5 fF (A=1) | 7.40 | 7.65 | slew at 50 ps, 30 fF (A=1) | model miss |
| nominal | luprox_nor2_1 | A->Y fall | 0.34 | 0.28 | delay at 1500 ps, 0.5 fF (B=0) | 1.96 | 0.69 | delay at 1500 ps, 0.5 fF (B=0) | model miss |
| nominal | luprox_nor2_1 | A->Y rise | 0.02 | 0.15 | slew at 1500 ps, 0.5 fF (B=0) | 6.22 | 5.82 | delay at 5 ps, 85 fF (B=0) | model miss |
| nominal | luprox_nor2_1 | B->Y fall | 0.23 | 0.26 | slew at 150 ps, 8 fF (A=0) | 4.91 | 1.24 | delay at 1500 ps, 0.5 fF (A=0) | model miss |
| nominal | luprox_nor2_1 | B->Y rise | 0.03 | 0.15 | slew at 1500 ps, 0.5 fF (A=0) | 6.69 | 5.82 | delay at 5 ps, 0.5 fF (A=0) | model miss |

10 arcs at 1 corners from 60 entries in each simulation. 9 judged arcs miss a bound, and 0 arcs are left out. The largest solver error is 0.34 (nominal luprox_nand2_1 B->Y fall, delay at 1500 ps, 0.5 fF (A=1)), and the largest model error is 7.65 (nominal luprox_nand2_1 B->Y rise, slew at 50 ps, 30 fF (A=1)). The run took 5.1 s on 8 workers.

## Entries

Times in ps. Each share is the error of the entry against its bound.

| corner | cell | arc | side | input | load (fF) | delay solver | delay card | delay kit | slew solver | slew card | slew kit | solver delay | solver slew | model delay | model slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | - | 5 | 0.5 | 10.693 | 10.690 | 11.879 | 7.545 | 7.553 | 7.025 | 0.01 | 0.04 | 0.99 | 0.44 |
| nominal | luprox_inv_1 | A->Y fall | - | 5 | 85 | 304.734 | 304.650 | 302.361 | 394.189 | 394.092 | 386.290 | 0.05 | 0.05 | 0.25 | 0.67 |
| nominal | luprox_inv_1 | A->Y fall | - | 1500 | 0.5 | -24.697 | -24.635 | -20.329 | 129.098 | 128.926 | 125.812 | 0.31 | 0.27 | 3.59 | 0.83 |
| nominal | luprox_inv_1 | A->Y fall | - | 1500 | 85 | 813.277 | 813.311 | 805.921 | 631.743 | 631.608 | 624.416 | 0.01 | 0.04 | 0.31 | 0.38 |
| nominal | luprox_inv_1 | A->Y fall | - | 150 | 8 | 87.011 | 87.066 | 87.285 | 62.456 | 62.374 | 61.328 | 0.13 | 0.26 | 0.08 | 0.57 |
| nominal | luprox_inv_1 | A->Y fall | - | 50 | 30 | 130.988 | 130.999 | 130.941 | 142.373 | 142.295 | 139.411 | 0.02 | 0.11 | 0.01 | 0.69 |
| nominal | luprox_inv_1 | A->Y rise | - | 5 | 0.5 | 21.200 | 21.199 | 19.176 | 18.363 | 18.352 | 15.335 | 0.01 | 0.05 | 1.69 | 2.51 |
| nominal | luprox_inv_1 | A->Y rise | - | 5 | 85 | 717.644 | 717.559 | 589.735 | 1018.539 | 1018.508 | 833.913 | 0.02 | 0.01 | 7.22 | 7.38 |
| nominal | luprox_inv_1 | A->Y rise | - | 1500 | 0.5 | 267.638 | 267.685 | 234.667 | 148.520 | 148.344 | 142.820 | 0.03 | 0.24 | 4.69 | 1.29 |
| nominal | luprox_inv_1 | A->Y rise | - | 1500 | 85 | 1411.773 | 1411.780 | 1272.321 | 1077.727 | 1077.670 | 928.299 | 0.00 | 0.01 | 3.65 | 5.36 |
| nominal | luprox_inv_1 | A->Y rise | - | 150 | 8 | 149.042 | 149.079 | 135.031 | 111.898 | 111.818 | 95.330 | 0.05 | 0.14 | 3.47 | 5.77 |
| nominal | luprox_inv_1 | A->Y rise | - | 50 | 30 | 285.172 | 285.156 | 239.498 | 367.729 | 367.655 | 301.141 | 0.01 | 0.04 | 6.35 | 7.36 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 5 | 0.5 | 21.012 | 21.010 | 21.976 | 18.678 | 18.670 | 17.629 | 0.01 | 0.04 | 0.81 | 0.87 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 5 | 85 | 520.155 | 520.092 | 513.946 | 682.334 | 682.270 | 673.820 | 0.02 | 0.02 | 0.40 | 0.42 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 0.5 | 32.851 | 32.913 | 33.580 | 150.914 | 150.754 | 150.674 | 0.31 | 0.21 | 0.56 | 0.02 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 1500 | 85 | 1037.213 | 1037.236 | 1034.582 | 838.983 | 838.891 | 833.171 | 0.00 | 0.02 | 0.09 | 0.23 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 150 | 8 | 115.332 | 115.371 | 115.600 | 88.286 | 88.212 | 87.146 | 0.07 | 0.17 | 0.07 | 0.41 |
| nominal | luprox_nand2_1 | A->Y fall | B=1 | 50 | 30 | 211.035 | 211.035 | 209.797 | 250.355 | 250.258 | 246.788 | 0.00 | 0.08 | 0.20 | 0.47 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 5 | 0.5 | 26.137 | 26.133 | 23.441 | 24.953 | 24.953 | 20.357 | 0.02 | 0.00 | 2.24 | 3.83 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 5 | 85 | 722.666 | 722.565 | 593.774 | 1025.075 | 1025.051 | 838.906 | 0.03 | 0.00 | 7.23 | 7.40 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 0.5 | 286.973 | 287.020 | 250.405 | 175.622 | 175.471 | 166.700 | 0.03 | 0.17 | 4.87 | 1.75 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 1500 | 85 | 1415.840 | 1415.847 | 1275.599 | 1083.402 | 1083.346 | 932.339 | 0.00 | 0.01 | 3.66 | 5.40 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 150 | 8 | 153.497 | 153.534 | 138.833 | 117.613 | 117.513 | 99.263 | 0.05 | 0.17 | 3.53 | 6.13 |
| nominal | luprox_nand2_1 | A->Y rise | B=1 | 50 | 30 | 290.849 | 290.832 | 244.019 | 374.261 | 374.196 | 306.134 | 0.01 | 0.03 | 6.39 | 7.41 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 5 | 0.5 | 28.540 | 28.533 | 27.809 | 18.716 | 18.717 | 17.645 | 0.04 | 0.00 | 0.60 | 0.89 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 5 | 85 | 527.684 | 527.613 | 519.572 | 682.328 | 682.269 | 673.819 | 0.03 | 0.02 | 0.52 | 0.42 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 0.5 | 48.362 | 48.445 | 39.475 | 150.369 | 150.193 | 149.253 | 0.34 | 0.23 | 7.47 | 0.21 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 1500 | 85 | 941.450 | 941.457 | 925.495 | 784.181 | 784.043 | 776.382 | 0.00 | 0.04 | 0.57 | 0.33 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 150 | 8 | 116.133 | 116.140 | 113.038 | 83.130 | 83.072 | 82.130 | 0.01 | 0.14 | 0.91 | 0.38 |
| nominal | luprox_nand2_1 | B->Y fall | A=1 | 50 | 30 | 218.571 | 218.559 | 214.671 | 250.366 | 250.257 | 246.790 | 0.01 | 0.09 | 0.60 | 0.47 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 5 | 0.5 | 41.257 | 41.255 | 34.484 | 38.582 | 38.563 | 29.940 | 0.01 | 0.09 | 5.64 | 7.19 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 5 | 85 | 739.374 | 739.283 | 604.944 | 1040.168 | 1040.134 | 849.262 | 0.02 | 0.01 | 7.40 | 7.49 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 0.5 | 379.398 | 379.432 | 323.814 | 194.854 | 194.686 | 178.631 | 0.02 | 0.17 | 5.73 | 3.00 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 1500 | 85 | 1433.703 | 1433.713 | 1287.814 | 1095.074 | 1095.016 | 939.372 | 0.00 | 0.01 | 3.78 | 5.52 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 150 | 8 | 170.229 | 170.276 | 150.395 | 129.600 | 129.499 | 106.784 | 0.06 | 0.16 | 4.41 | 7.09 |
| nominal | luprox_nand2_1 | B->Y rise | A=1 | 50 | 30 | 306.504 | 306.498 | 254.590 | 388.830 | 388.747 | 316.163 | 0.00 | 0.04 | 6.80 | 7.65 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 5 | 0.5 | 12.319 | 12.316 | 13.799 | 9.687 | 9.691 | 9.182 | 0.01 | 0.02 | 1.24 | 0.42 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 5 | 85 | 306.320 | 306.230 | 304.150 | 396.418 | 396.297 | 388.451 | 0.06 | 0.06 | 0.23 | 0.67 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 0.5 | -12.877 | -12.809 | -10.452 | 143.956 | 143.806 | 141.016 | 0.34 | 0.21 | 1.96 | 0.66 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 1500 | 85 | 817.177 | 817.204 | 809.234 | 631.972 | 631.804 | 625.165 | 0.01 | 0.05 | 0.33 | 0.35 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 150 | 8 | 91.096 | 91.149 | 90.612 | 62.580 | 62.493 | 62.066 | 0.12 | 0.28 | 0.20 | 0.23 |
| nominal | luprox_nor2_1 | A->Y fall | B=0 | 50 | 30 | 133.370 | 133.381 | 133.253 | 144.582 | 144.500 | 141.571 | 0.02 | 0.11 | 0.03 | 0.69 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 5 | 0.5 | 52.332 | 52.331 | 44.853 | 55.262 | 55.229 | 47.264 | 0.00 | 0.12 | 5.56 | 5.62 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 5 | 85 | 1493.411 | 1493.383 | 1258.629 | 2023.839 | 2023.815 | 1723.041 | 0.00 | 0.00 | 6.22 | 5.82 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 0.5 | 351.174 | 351.206 | 313.557 | 193.402 | 193.254 | 182.742 | 0.02 | 0.15 | 4.00 | 1.92 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 1500 | 85 | 2103.290 | 2103.303 | 1858.724 | 2024.927 | 2024.893 | 1734.099 | 0.00 | 0.00 | 4.39 | 5.59 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 150 | 8 | 232.355 | 232.383 | 206.321 | 230.708 | 230.608 | 196.343 | 0.02 | 0.09 | 4.21 | 5.82 |
| nominal | luprox_nor2_1 | A->Y rise | B=0 | 50 | 30 | 570.396 | 570.392 | 486.478 | 743.434 | 743.376 | 632.797 | 0.00 | 0.02 | 5.75 | 5.82 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 5 | 0.5 | 12.124 | 12.121 | 17.781 | 16.480 | 16.476 | 14.984 | 0.01 | 0.02 | 4.72 | 1.24 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 5 | 85 | 317.039 | 316.959 | 312.209 | 403.540 | 403.417 | 394.330 | 0.05 | 0.06 | 0.51 | 0.77 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 0.5 | 70.446 | 70.526 | 61.475 | 148.446 | 148.253 | 144.946 | 0.23 | 0.26 | 4.91 | 0.76 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 1500 | 85 | 831.468 | 831.506 | 820.864 | 634.631 | 634.468 | 627.843 | 0.01 | 0.05 | 0.43 | 0.35 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 150 | 8 | 100.068 | 100.122 | 99.054 | 66.618 | 66.531 | 64.966 | 0.11 | 0.26 | 0.36 | 0.80 |
| nominal | luprox_nor2_1 | B->Y fall | A=0 | 50 | 30 | 141.765 | 141.776 | 139.835 | 151.987 | 151.904 | 147.393 | 0.02 | 0.11 | 0.46 | 1.02 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 5 | 0.5 | 75.919 | 75.916 | 63.220 | 55.481 | 55.470 | 47.410 | 0.01 | 0.04 | 6.69 | 5.67 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 5 | 85 | 1517.010 | 1516.932 | 1276.167 | 2023.837 | 2023.813 | 1723.041 | 0.01 | 0.00 | 6.29 | 5.82 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 0.5 | 362.543 | 362.602 | 318.676 | 206.573 | 206.418 | 187.915 | 0.03 | 0.15 | 4.59 | 3.28 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 1500 | 85 | 2071.650 | 2071.652 | 1801.936 | 2026.516 | 2026.489 | 1734.562 | 0.00 | 0.00 | 4.99 | 5.61 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 150 | 8 | 263.395 | 263.387 | 226.113 | 230.939 | 230.857 | 196.605 | 0.01 | 0.07 | 5.50 | 5.81 |
| nominal | luprox_nor2_1 | B->Y rise | A=0 | 50 | 30 | 600.096 | 600.087 | 507.575 | 743.431 | 743.376 | 632.797 | 0.00 | 0.01 | 6.08 | 5.82 |
