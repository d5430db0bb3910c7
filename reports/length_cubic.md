# Shift of the cubic length terms

Written by `scripts/length_cubic_shift.py` from the models in `tests/cases/models` (the final fit) and the index of a
nominal dense run, with the luprox binary of commit aeb921f. Each row drops the cubic coefficient of one chosen length
term, rewrites the corner libraries with every cell, and gives the table entry that moved most as a share of the 5% or
2 ps bound. The ranking ran at `kit_point` and `slow_hot` (one corner at each end of the length range):

```
python3 scripts/length_cubic_shift.py build/cmake/luprox ranking.md kit_point,slow_hot all
```

| device | parameter | a3 | corner | largest shift |
|---|---|---|---|---|
| nfet_01v8 | etab | 0.0004261 | kit_point | luprox_nand2_1 A->Y cell_fall -0.01 ps at 54.79 ps, 0.00 of the bound |
| nfet_01v8 | etab | 0.0004261 | slow_hot | luprox_nand2_1 A->Y cell_fall +0.01 ps at 44.92 ps, 0.00 of the bound |
| nfet_01v8 | mstar | -0.03912 | kit_point | luprox_nor2_1 A->Y cell_fall -1.90 ps at 3.60 ps, 0.95 of the bound |
| nfet_01v8 | mstar | -0.03912 | slow_hot | luprox_inv_1 A->Y cell_fall +8.48 ps at 72.23 ps, 2.35 of the bound |
| nfet_01v8 | k2 | 0.002361 | kit_point | luprox_nand2_1 B->Y cell_fall +0.14 ps at 53.89 ps, 0.05 of the bound |
| nfet_01v8 | k2 | 0.002361 | slow_hot | luprox_nand2_1 A->Y cell_fall -1.14 ps at 762.76 ps, 0.03 of the bound |
| nfet_01v8 | kt1 | 0.001764 | kit_point | luprox_inv_1 A->Y cell_rise +0.00 ps at 15.22 ps, 0.00 of the bound |
| nfet_01v8 | kt1 | 0.001764 | slow_hot | luprox_inv_1 A->Y cell_fall -0.61 ps at 72.23 ps, 0.17 of the bound |
| nfet_01v8 | vsat | 519 | kit_point | luprox_inv_1 A->Y fall_transition -0.64 ps at 383.98 ps, 0.03 of the bound |
| nfet_01v8 | vsat | 519 | slow_hot | luprox_nor2_1 B->Y cell_fall +0.03 ps at 41.73 ps, 0.01 of the bound |
| nfet_01v8 | pclm | -0.005451 | kit_point | luprox_nor2_1 A->Y cell_fall +0.84 ps at 26.36 ps, 0.42 of the bound |
| nfet_01v8 | pclm | -0.005451 | slow_hot | luprox_inv_1 A->Y cell_fall -0.54 ps at 72.23 ps, 0.15 of the bound |
| nfet_01v8 | agidl | -1.519e-08 | kit_point | luprox_nand2_1 B->Y cell_fall +0.00 ps at 61.57 ps, 0.00 of the bound |
| nfet_01v8 | agidl | -1.519e-08 | slow_hot | luprox_nand2_1 B->Y fall_transition +0.00 ps at 101.17 ps, 0.00 of the bound |
| nfet_01v8 | abulk | -0.01826 | kit_point | luprox_nand2_1 A->Y cell_fall -0.36 ps at 54.79 ps, 0.13 of the bound |
| nfet_01v8 | abulk | -0.01826 | slow_hot | luprox_nand2_1 B->Y fall_transition +0.19 ps at 42.00 ps, 0.09 of the bound |
| pfet_01v8 | nfactor | -0.01064 | kit_point | luprox_inv_1 A->Y cell_fall -0.31 ps at 4.39 ps, 0.16 of the bound |
| pfet_01v8 | nfactor | -0.01064 | slow_hot | luprox_inv_1 A->Y cell_fall +0.50 ps at 72.23 ps, 0.14 of the bound |
| pfet_01v8 | etab | 0.002725 | kit_point | luprox_nor2_1 A->Y cell_rise -0.04 ps at 41.00 ps, 0.02 of the bound |
| pfet_01v8 | etab | 0.002725 | slow_hot | luprox_nor2_1 A->Y cell_rise +0.06 ps at 59.77 ps, 0.02 of the bound |
| pfet_01v8 | agidl | -0.03074 | kit_point | luprox_nor2_1 B->Y rise_transition -0.00 ps at 106.34 ps, 0.00 of the bound |
| pfet_01v8 | agidl | -0.03074 | slow_hot | luprox_nor2_1 B->Y rise_transition +0.00 ps at 98.61 ps, 0.00 of the bound |
| pfet_01v8 | etad | 0.142 | kit_point | luprox_nand2_1 A->Y cell_rise +17.02 ps at 126.87 ps, 2.68 of the bound |
| pfet_01v8 | etad | 0.142 | slow_hot | luprox_inv_1 A->Y cell_rise -6.85 ps at 222.79 ps, 0.62 of the bound |
| pfet_01v8 | mstar | 0.003947 | kit_point | luprox_nand2_1 A->Y cell_fall -0.18 ps at 54.79 ps, 0.06 of the bound |
| pfet_01v8 | mstar | 0.003947 | slow_hot | luprox_inv_1 A->Y cell_fall +0.24 ps at 72.23 ps, 0.07 of the bound |
| pfet_01v8 | bgidl | -2.131 | kit_point | luprox_nor2_1 B->Y rise_transition +0.00 ps at 58.53 ps, 0.00 of the bound |
| pfet_01v8 | bgidl | -2.131 | slow_hot | luprox_nor2_1 B->Y rise_transition +0.00 ps at 120.19 ps, 0.00 of the bound |
| pfet_01v8 | k2 | -5.831e-05 | kit_point | luprox_nor2_1 B->Y cell_rise -0.04 ps at 1088.76 ps, 0.00 of the bound |
| pfet_01v8 | k2 | -5.831e-05 | slow_hot | luprox_nand2_1 B->Y rise_transition +0.00 ps at 57.73 ps, 0.00 of the bound |
| pfet_01v8 | voffcv | -0.01791 | kit_point | luprox_nor2_1 B->Y cell_fall +0.22 ps at 56.33 ps, 0.08 of the bound |
| pfet_01v8 | voffcv | -0.01791 | slow_hot | luprox_nor2_1 B->Y cell_rise -0.32 ps at 77.85 ps, 0.08 of the bound |
| pfet_01v8 | theta | -0.3218 | kit_point | luprox_nand2_1 B->Y cell_rise -21.95 ps at 507.85 ps, 0.86 of the bound |
| pfet_01v8 | theta | -0.3218 | slow_hot | luprox_nand2_1 B->Y cell_rise +3.40 ps at 43.97 ps, 1.55 of the bound |
| pfet_01v8 | toxe | 9.075e-11 | kit_point | luprox_inv_1 A->Y cell_fall -1.96 ps at 4.39 ps, 0.98 of the bound |
| pfet_01v8 | toxe | 9.075e-11 | slow_hot | luprox_nand2_1 B->Y cell_rise -21.11 ps at 788.77 ps, 0.54 of the bound |
| pfet_01v8 | kt2 | 0.006422 | kit_point | luprox_inv_1 A->Y cell_rise +0.00 ps at 15.22 ps, 0.00 of the bound |
| pfet_01v8 | kt2 | 0.006422 | slow_hot | luprox_nor2_1 A->Y cell_rise -2.16 ps at 1584.07 ps, 0.03 of the bound |
| pfet_01v8 | eta0 | 0.02022 | kit_point | luprox_nand2_1 A->Y cell_rise -18.29 ps at 126.87 ps, 2.88 of the bound |
| pfet_01v8 | eta0 | 0.02022 | slow_hot | luprox_inv_1 A->Y cell_rise +21.79 ps at 222.79 ps, 1.96 of the bound |
| pfet_01v8 | kt1 | 0.003125 | kit_point | luprox_inv_1 A->Y cell_rise +0.00 ps at 15.22 ps, 0.00 of the bound |
| pfet_01v8 | kt1 | 0.003125 | slow_hot | luprox_inv_1 A->Y cell_fall +0.37 ps at 72.23 ps, 0.10 of the bound |

The pfet's `eta0(length)` moved the tables most (2.88 of the bound at `kit_point`), so `tests/faults/length_cubic.patch`
drops its cubic coefficient. Its shift at the five corners with l at a range end:

```
python3 scripts/length_cubic_shift.py build/cmake/luprox chosen.md kit_point,slow_hot,fast_cold,skew_np,skew_pn pfet_01v8:eta0
```

| device | parameter | a3 | corner | largest shift |
|---|---|---|---|---|
| pfet_01v8 | eta0 | 0.02022 | kit_point | luprox_nand2_1 A->Y cell_rise -18.29 ps at 126.87 ps, 2.88 of the bound |
| pfet_01v8 | eta0 | 0.02022 | slow_hot | luprox_inv_1 A->Y cell_rise +21.79 ps at 222.79 ps, 1.96 of the bound |
| pfet_01v8 | eta0 | 0.02022 | fast_cold | luprox_nand2_1 A->Y cell_fall +4.17 ps at -9.83 ps, 2.08 of the bound |
| pfet_01v8 | eta0 | 0.02022 | skew_np | luprox_nand2_1 A->Y cell_rise -21.29 ps at 23.28 ps, 10.65 of the bound |
| pfet_01v8 | eta0 | 0.02022 | skew_pn | luprox_inv_1 A->Y cell_rise +30.26 ps at 496.74 ps, 1.22 of the bound |

Whether signoff catches the fault depends on which cells stand in the corner libraries, because a cell that
`config/exclusions.toml` leaves out is not simulated. The `faults` check of the CI run gives the verdict.
