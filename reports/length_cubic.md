# Shift of each cubic length term

Written by `scripts/length_cubic_shift.py` from build/model (written by `luprox fit at commit 9d610c1: luprox fit --device all --workers 16 --report reports/refit.md --refit-from build/model-fit`) and build/lib. Each row drops the cubic coefficient of one chosen length term, rewrites the library of the corners kit_point, slow_hot, fast_cold, skew_np, skew_pn, and gives the table entry that moved most, as a share of the 5% or 2 ps bound. Both libraries hold every cell, also those that `config/exclusions.toml` leaves out of the committed flow.

| device | parameter | a3 | corner | largest shift |
|---|---|---|---|---|
| nfet_01v8 | eta0 | -0.001075 | kit_point | luprox_inv_1 A->Y cell_rise +0.00 ps at 14.38 ps, 0.00 of the bound |
| nfet_01v8 | eta0 | -0.001075 | slow_hot | luprox_inv_1 A->Y cell_fall -0.55 ps at 73.30 ps, 0.15 of the bound |
| nfet_01v8 | eta0 | -0.001075 | fast_cold | luprox_inv_1 A->Y cell_rise +0.00 ps at 14.15 ps, 0.00 of the bound |
| nfet_01v8 | eta0 | -0.001075 | skew_np | luprox_inv_1 A->Y cell_rise +0.00 ps at 13.13 ps, 0.00 of the bound |
| nfet_01v8 | eta0 | -0.001075 | skew_pn | luprox_nor2_1 B->Y cell_fall -0.73 ps at 23.88 ps, 0.37 of the bound |
| nfet_01v8 | kt1 | 0.002632 | kit_point | luprox_nor2_1 A->Y cell_fall -0.02 ps at 39.87 ps, 0.01 of the bound |
| nfet_01v8 | kt1 | 0.002632 | slow_hot | luprox_inv_1 A->Y cell_fall -0.94 ps at 73.30 ps, 0.26 of the bound |
| nfet_01v8 | kt1 | 0.002632 | fast_cold | luprox_nor2_1 A->Y cell_fall -0.71 ps at 30.39 ps, 0.35 of the bound |
| nfet_01v8 | kt1 | 0.002632 | skew_np | luprox_nor2_1 A->Y cell_rise -0.76 ps at 30.29 ps, 0.38 of the bound |
| nfet_01v8 | kt1 | 0.002632 | skew_pn | luprox_nand2_1 B->Y cell_fall +0.84 ps at 17.60 ps, 0.42 of the bound |
| nfet_01v8 | nfactor | -0.08237 | kit_point | luprox_inv_1 A->Y cell_fall -0.04 ps at 39.68 ps, 0.02 of the bound |
| nfet_01v8 | nfactor | -0.08237 | slow_hot | luprox_inv_1 A->Y cell_fall +0.72 ps at 73.30 ps, 0.20 of the bound |
| nfet_01v8 | nfactor | -0.08237 | fast_cold | luprox_nor2_1 A->Y cell_fall +0.30 ps at -22.82 ps, 0.15 of the bound |
| nfet_01v8 | nfactor | -0.08237 | skew_np | luprox_nor2_1 A->Y cell_rise +0.53 ps at 30.29 ps, 0.27 of the bound |
| nfet_01v8 | nfactor | -0.08237 | skew_pn | luprox_nand2_1 A->Y cell_fall -0.20 ps at -30.54 ps, 0.10 of the bound |
| nfet_01v8 | cdscd | 9.035e-05 | kit_point | luprox_nor2_1 A->Y cell_fall +0.02 ps at 39.87 ps, 0.01 of the bound |
| nfet_01v8 | cdscd | 9.035e-05 | slow_hot | luprox_inv_1 A->Y cell_fall -0.07 ps at 73.30 ps, 0.02 of the bound |
| nfet_01v8 | cdscd | 9.035e-05 | fast_cold | luprox_nor2_1 A->Y cell_fall -0.11 ps at -22.82 ps, 0.06 of the bound |
| nfet_01v8 | cdscd | 9.035e-05 | skew_np | luprox_nor2_1 A->Y cell_rise -0.08 ps at 30.29 ps, 0.04 of the bound |
| nfet_01v8 | cdscd | 9.035e-05 | skew_pn | luprox_nand2_1 A->Y cell_fall +0.02 ps at -30.54 ps, 0.01 of the bound |
| nfet_01v8 | vsat | 9.557 | kit_point | luprox_nor2_1 A->Y cell_fall -0.00 ps at 39.87 ps, 0.00 of the bound |
| nfet_01v8 | vsat | 9.557 | slow_hot | luprox_nor2_1 B->Y cell_fall +0.00 ps at 42.55 ps, 0.00 of the bound |
| nfet_01v8 | vsat | 9.557 | fast_cold | luprox_nor2_1 B->Y fall_transition -0.02 ps at 109.57 ps, 0.00 of the bound |
| nfet_01v8 | vsat | 9.557 | skew_np | luprox_nand2_1 B->Y rise_transition +0.01 ps at 263.72 ps, 0.00 of the bound |
| nfet_01v8 | vsat | 9.557 | skew_pn | luprox_nor2_1 A->Y cell_fall +0.00 ps at 31.74 ps, 0.00 of the bound |
| nfet_01v8 | rsh | -3.826 | kit_point | luprox_nand2_1 A->Y cell_fall -0.26 ps at 76.51 ps, 0.07 of the bound |
| nfet_01v8 | rsh | -3.826 | slow_hot | luprox_nand2_1 B->Y fall_transition +0.12 ps at 59.96 ps, 0.04 of the bound |
| nfet_01v8 | rsh | -3.826 | fast_cold | luprox_nand2_1 A->Y cell_fall -0.27 ps at 31.73 ps, 0.13 of the bound |
| nfet_01v8 | rsh | -3.826 | skew_np | luprox_nand2_1 A->Y cell_rise +0.14 ps at -36.45 ps, 0.07 of the bound |
| nfet_01v8 | rsh | -3.826 | skew_pn | luprox_nand2_1 A->Y cell_fall +0.26 ps at 26.40 ps, 0.13 of the bound |
| nfet_01v8 | lpe0 | -1.9e-09 | kit_point | luprox_nor2_1 A->Y cell_fall -3.82 ps at 39.87 ps, 1.91 of the bound |
| nfet_01v8 | lpe0 | -1.9e-09 | slow_hot | luprox_inv_1 A->Y cell_fall +2.54 ps at 73.30 ps, 0.69 of the bound |
| nfet_01v8 | lpe0 | -1.9e-09 | fast_cold | luprox_nor2_1 A->Y cell_fall -4.00 ps at 30.39 ps, 2.00 of the bound |
| nfet_01v8 | lpe0 | -1.9e-09 | skew_np | luprox_nor2_1 A->Y cell_rise +2.95 ps at 30.29 ps, 1.47 of the bound |
| nfet_01v8 | lpe0 | -1.9e-09 | skew_pn | luprox_nand2_1 B->Y cell_fall +3.32 ps at 17.60 ps, 1.66 of the bound |
| nfet_01v8 | at | -313.4 | kit_point | luprox_nor2_1 A->Y cell_fall +0.00 ps at 39.87 ps, 0.00 of the bound |
| nfet_01v8 | at | -313.4 | slow_hot | luprox_mux2_1 A1->Y rise_transition +0.01 ps at 52.87 ps, 0.00 of the bound |
| nfet_01v8 | at | -313.4 | fast_cold | luprox_nor2_1 B->Y cell_fall +0.01 ps at 34.68 ps, 0.00 of the bound |
| nfet_01v8 | at | -313.4 | skew_np | luprox_nor2_1 B->Y cell_fall -0.11 ps at 387.42 ps, 0.01 of the bound |
| nfet_01v8 | at | -313.4 | skew_pn | luprox_nor2_1 A->Y cell_fall -0.01 ps at 31.74 ps, 0.00 of the bound |
| nfet_01v8 | noff | 0.1131 | kit_point | luprox_mux2_1 S->Y rise_transition +0.02 ps at 81.61 ps, 0.01 of the bound |
| nfet_01v8 | noff | 0.1131 | slow_hot | luprox_nor2_1 B->Y rise_transition +0.04 ps at 63.78 ps, 0.01 of the bound |
| nfet_01v8 | noff | 0.1131 | fast_cold | luprox_nand2_1 B->Y cell_fall -0.01 ps at 28.33 ps, 0.01 of the bound |
| nfet_01v8 | noff | 0.1131 | skew_np | luprox_nand2_1 B->Y cell_rise -0.03 ps at -8.41 ps, 0.01 of the bound |
| nfet_01v8 | noff | 0.1131 | skew_pn | luprox_mux2_1 S->Y rise_transition -0.03 ps at 43.71 ps, 0.01 of the bound |
| pfet_01v8 | voff | 0.03589 | kit_point | luprox_nor2_1 B->Y rise_transition -0.09 ps at 78.48 ps, 0.02 of the bound |
| pfet_01v8 | voff | 0.03589 | slow_hot | luprox_nor2_1 B->Y rise_transition -0.22 ps at 103.44 ps, 0.04 of the bound |
| pfet_01v8 | voff | 0.03589 | fast_cold | luprox_nor2_1 B->Y rise_transition +0.00 ps at 55.88 ps, 0.00 of the bound |
| pfet_01v8 | voff | 0.03589 | skew_np | luprox_nor2_1 B->Y cell_rise +0.03 ps at 56.28 ps, 0.01 of the bound |
| pfet_01v8 | voff | 0.03589 | skew_pn | luprox_nor2_1 B->Y rise_transition -0.68 ps at 171.94 ps, 0.08 of the bound |
| pfet_01v8 | pclm | 4.512 | kit_point | luprox_nor2_1 B->Y rise_transition -0.03 ps at 83.13 ps, 0.01 of the bound |
| pfet_01v8 | pclm | 4.512 | slow_hot | luprox_nand2_1 A->Y cell_rise +28.44 ps at 230.71 ps, 2.47 of the bound |
| pfet_01v8 | pclm | 4.512 | fast_cold | luprox_nand2_1 A->Y cell_rise -0.04 ps at 183.00 ps, 0.00 of the bound |
| pfet_01v8 | pclm | 4.512 | skew_np | luprox_nand2_1 A->Y cell_rise -0.03 ps at 40.06 ps, 0.01 of the bound |
| pfet_01v8 | pclm | 4.512 | skew_pn | luprox_nand2_1 A->Y cell_rise +5.98 ps at 44.50 ps, 2.69 of the bound |
| pfet_01v8 | kt2 | 0.033 | kit_point | luprox_nor2_1 B->Y rise_transition -0.02 ps at 124.86 ps, 0.00 of the bound |
| pfet_01v8 | kt2 | 0.033 | slow_hot | luprox_nor2_1 A->Y cell_rise +6.35 ps at 1608.43 ps, 0.08 of the bound |
| pfet_01v8 | kt2 | 0.033 | fast_cold | luprox_mux2_1 A0->Y fall_transition +0.15 ps at 48.05 ps, 0.06 of the bound |
| pfet_01v8 | kt2 | 0.033 | skew_np | luprox_nor2_1 A->Y cell_rise -0.44 ps at 30.29 ps, 0.22 of the bound |
| pfet_01v8 | kt2 | 0.033 | skew_pn | luprox_nor2_1 A->Y cell_rise -6.35 ps at 2214.86 ps, 0.06 of the bound |
