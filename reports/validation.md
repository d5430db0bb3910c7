# Validation at the unseen points

<!-- Written by luprox validate --every-cell --corners-only --models build/model --workers 4 -->

Each written delay and slew table is read by bilinear lookup, as OpenSTA reads it, and compared with ngspice running the kit on the cell's transistor netlist at the same point, input transition and load, with `reltol=1e-4` and a maximum step of 1 ps. ngspice gives the slowest of the side states and input edges that make the table's output edge. A share is the error in units of the bound of 5% or 2 ps, whichever is larger, positive where the table is larger. 11904 entries were judged in 359.6 s on 4 workers.

## Points

- nominal: build/validation/every_cell/nominal/luprox_nominal.lib with 4 cells, judged on the whole grid
- kit_point: build/validation/every_cell/kit_point/luprox_kit_point.lib with 4 cells, judged on the whole grid
- fast_cold: build/validation/every_cell/fast_cold/luprox_fast_cold.lib with 4 cells, judged on the whole grid
- skew_pn: build/validation/every_cell/skew_pn/luprox_skew_pn.lib with 4 cells, judged on the whole grid
- skew_np: build/validation/every_cell/skew_np/luprox_skew_np.lib with 4 cells, judged on the whole grid
- slow_hot: build/validation/every_cell/slow_hot/luprox_slow_hot.lib with 4 cells, judged on the whole grid
- Whole-grid entries are kept one in 8 on a lattice that keeps every slew row, load column and index corner, so that the estimated 1072 core-s of ngspice fit the budget of 1200 core-s.
- The libraries took 234.9 s and ngspice with the judging 124.8 s on 4 workers, against an estimate of 1072 core-s of ngspice.

## Tables

| cell | arc | table | entries | worst share | worst error | where | median of the share's size |
|---|---|---|---|---|---|---|---|
| luprox_inv_1 | A->Y | cell_rise | 372 | -1.47 | -7.3% (211.8 against 228.5 ps) | slow_hot at 1.5 ns, 0.0005 pF | 0.53 |
| luprox_inv_1 | A->Y | rise_transition | 372 | +1.17 | +5.9% (148.6 against 140.3 ps) | skew_pn at 1.171 ns, 0.0005 pF | 0.51 |
| luprox_inv_1 | A->Y | cell_fall | 372 | +6.50 | +32.5% (-28.49 against -42.21 ps) | fast_cold at 1.5 ns, 0.0005 pF | 0.11 |
| luprox_inv_1 | A->Y | fall_transition | 372 | -1.04 | -5.2% (154.9 against 163.4 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.10 |
| luprox_mux2_1 | A0->Y | cell_rise | 372 | -1.24 | -6.2% (499.2 against 532.2 ps) | fast_cold at 0.005 ns, 0.085 pF | 0.22 |
| luprox_mux2_1 | A0->Y | rise_transition | 372 | -1.16 | -5.8% (658.6 against 699 ps) | fast_cold at 0.04659 ns, 0.085 pF | 0.53 |
| luprox_mux2_1 | A0->Y | cell_fall | 372 | -0.74 | -3.7% (434.2 against 450.8 ps) | fast_cold at 1.335 ns, 0.01168 pF (between index values) | 0.32 |
| luprox_mux2_1 | A0->Y | fall_transition | 372 | -1.43 | -7.2% (48.05 against 51.76 ps) | fast_cold at 1.5 ns, 0.0005 pF | 0.20 |
| luprox_mux2_1 | A1->Y | cell_rise | 372 | -1.25 | -6.2% (497.3 against 530.5 ps) | fast_cold at 0.005 ns, 0.085 pF | 0.22 |
| luprox_mux2_1 | A1->Y | rise_transition | 372 | -1.16 | -5.8% (658.6 against 699 ps) | fast_cold at 0.005 ns, 0.085 pF | 0.53 |
| luprox_mux2_1 | A1->Y | cell_fall | 372 | -0.74 | -3.7% (434.8 against 451.4 ps) | fast_cold at 1.335 ns, 0.01168 pF (between index values) | 0.33 |
| luprox_mux2_1 | A1->Y | fall_transition | 372 | -1.49 | -7.4% (47.41 against 51.22 ps) | fast_cold at 1.5 ns, 0.0005 pF | 0.20 |
| luprox_mux2_1 | S->Y | cell_rise | 372 | -1.28 | -6.4% (507.9 against 542.8 ps) | fast_cold at 0.005 ns, 0.085 pF | 0.41 |
| luprox_mux2_1 | S->Y | rise_transition | 372 | -1.16 | -5.8% (658.6 against 699 ps) | fast_cold at 0.04659 ns, 0.085 pF | 0.53 |
| luprox_mux2_1 | S->Y | cell_fall | 372 | +0.94 | +4.7% (137.8 against 131.7 ps) | skew_pn at 0.005 ns, 0.0005 pF | 0.21 |
| luprox_mux2_1 | S->Y | fall_transition | 372 | +1.01 | +5.1% (46.82 against 44.56 ps) | skew_pn at 1.5 ns, 0.0005 pF | 0.17 |
| luprox_nand2_1 | A->Y | cell_rise | 372 | -1.47 | -7.3% (230.7 against 248.9 ps) | slow_hot at 1.5 ns, 0.0005 pF | 0.52 |
| luprox_nand2_1 | A->Y | rise_transition | 372 | +1.17 | +5.8% (167.8 against 158.6 ps) | skew_pn at 1.171 ns, 0.0005 pF | 0.52 |
| luprox_nand2_1 | A->Y | cell_fall | 372 | +7.64 | +4008.7% (15.66 against 0.3811 ps) | fast_cold at 1.5 ns, 0.0005 pF | 0.14 |
| luprox_nand2_1 | A->Y | fall_transition | 372 | -1.08 | -5.4% (179.9 against 190.2 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.12 |
| luprox_nand2_1 | B->Y | cell_rise | 372 | -1.86 | -32.2% (7.811 against 11.52 ps) | skew_np at 1.335 ns, 0.0007385 pF (between index values) | 0.57 |
| luprox_nand2_1 | B->Y | rise_transition | 372 | -1.17 | -5.9% (54.14 against 57.51 ps) | fast_cold at 0.02837 ns, 0.004664 pF | 0.53 |
| luprox_nand2_1 | B->Y | cell_fall | 372 | +6.52 | +85.2% (28.33 against 15.29 ps) | fast_cold at 1.5 ns, 0.0005 pF | 0.12 |
| luprox_nand2_1 | B->Y | fall_transition | 372 | -0.91 | -4.6% (165.5 against 173.5 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.12 |
| luprox_nor2_1 | A->Y | cell_rise | 372 | +1.38 | +6.9% (85.74 against 80.2 ps) | skew_pn at 0.009241 ns, 0.0007385 pF (between index values) | 0.42 |
| luprox_nor2_1 | A->Y | rise_transition | 372 | +1.46 | +7.3% (988.9 against 921.7 ps) | skew_pn at 0.8131 ns, 0.02853 pF (between index values) | 0.42 |
| luprox_nor2_1 | A->Y | cell_fall | 372 | +5.91 | +34.1% (-22.82 against -34.64 ps) | fast_cold at 1.5 ns, 0.0005 pF | 0.12 |
| luprox_nor2_1 | A->Y | fall_transition | 372 | -0.69 | -3.5% (166.2 against 172.1 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.10 |
| luprox_nor2_1 | B->Y | cell_rise | 372 | -2.94 | -25.7% (17 against 22.88 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.67 |
| luprox_nor2_1 | B->Y | rise_transition | 372 | +1.46 | +7.3% (989 against 921.7 ps) | skew_pn at 0.8131 ns, 0.02853 pF (between index values) | 0.42 |
| luprox_nor2_1 | B->Y | cell_fall | 372 | +7.11 | +69.6% (34.68 against 20.45 ps) | fast_cold at 1.5 ns, 0.0005 pF | 0.14 |
| luprox_nor2_1 | B->Y | fall_transition | 372 | +0.49 | +3.5% (29.52 against 28.53 ps) | fast_cold at 0.03748 ns, 0.005247 pF (between index values) | 0.13 |

## Histograms

Signed shares of the bound, one `#` for each 2% of the table's entries.

```
luprox_inv_1 A->Y cell_rise, 372 entries
        below -1    53 #######
      -1 to -0.5   139 ###################
   -0.5 to -0.25    54 #######
      -0.25 to 0     7 #
       0 to 0.25    29 ####
     0.25 to 0.5    83 ###########
        0.5 to 1     7 #
         above 1     0 
luprox_inv_1 A->Y rise_transition, 372 entries
        below -1    31 ####
      -1 to -0.5    96 #############
   -0.5 to -0.25    83 ###########
      -0.25 to 0    25 ###
       0 to 0.25    24 ###
     0.25 to 0.5    49 #######
        0.5 to 1    57 ########
         above 1     7 #
luprox_inv_1 A->Y cell_fall, 372 entries
        below -1     0 
      -1 to -0.5     1 
   -0.5 to -0.25    21 ###
      -0.25 to 0   106 ##############
       0 to 0.25   174 #######################
     0.25 to 0.5    31 ####
        0.5 to 1    15 ##
         above 1    24 ###
luprox_inv_1 A->Y fall_transition, 372 entries
        below -1     1 
      -1 to -0.5    15 ##
   -0.5 to -0.25    39 #####
      -0.25 to 0   154 #####################
       0 to 0.25   146 ####################
     0.25 to 0.5    17 ##
        0.5 to 1     0 
         above 1     0 
luprox_mux2_1 A0->Y cell_rise, 372 entries
        below -1    14 ##
      -1 to -0.5    47 ######
   -0.5 to -0.25    47 ######
      -0.25 to 0    84 ###########
       0 to 0.25   127 #################
     0.25 to 0.5    46 ######
        0.5 to 1     6 #
         above 1     1 
luprox_mux2_1 A0->Y rise_transition, 372 entries
        below -1    34 #####
      -1 to -0.5   113 ###############
   -0.5 to -0.25    85 ###########
      -0.25 to 0    16 ##
       0 to 0.25     5 #
     0.25 to 0.5    56 ########
        0.5 to 1    63 ########
         above 1     0 
luprox_mux2_1 A0->Y cell_fall, 372 entries
        below -1     0 
      -1 to -0.5    38 #####
   -0.5 to -0.25   139 ###################
      -0.25 to 0    70 #########
       0 to 0.25    50 #######
     0.25 to 0.5    73 ##########
        0.5 to 1     2 
         above 1     0 
luprox_mux2_1 A0->Y fall_transition, 372 entries
        below -1     4 #
      -1 to -0.5     8 #
   -0.5 to -0.25    22 ###
      -0.25 to 0    53 #######
       0 to 0.25   173 #######################
     0.25 to 0.5    74 ##########
        0.5 to 1    22 ###
         above 1    16 ##
luprox_mux2_1 A1->Y cell_rise, 372 entries
        below -1    14 ##
      -1 to -0.5    48 ######
   -0.5 to -0.25    51 #######
      -0.25 to 0    86 ############
       0 to 0.25   122 ################
     0.25 to 0.5    44 ######
        0.5 to 1     6 #
         above 1     1 
luprox_mux2_1 A1->Y rise_transition, 372 entries
        below -1    35 #####
      -1 to -0.5   113 ###############
   -0.5 to -0.25    84 ###########
      -0.25 to 0    16 ##
       0 to 0.25     5 #
     0.25 to 0.5    56 ########
        0.5 to 1    63 ########
         above 1     0 
luprox_mux2_1 A1->Y cell_fall, 372 entries
        below -1     0 
      -1 to -0.5    36 #####
   -0.5 to -0.25   139 ###################
      -0.25 to 0    71 ##########
       0 to 0.25    45 ######
     0.25 to 0.5    73 ##########
        0.5 to 1     8 #
         above 1     0 
luprox_mux2_1 A1->Y fall_transition, 372 entries
        below -1     4 #
      -1 to -0.5     8 #
   -0.5 to -0.25    23 ###
      -0.25 to 0    50 #######
       0 to 0.25   176 ########################
     0.25 to 0.5    73 ##########
        0.5 to 1    28 ####
         above 1    10 #
luprox_mux2_1 S->Y cell_rise, 372 entries
        below -1    22 ###
      -1 to -0.5   105 ##############
   -0.5 to -0.25   102 ##############
      -0.25 to 0    15 ##
       0 to 0.25    15 ##
     0.25 to 0.5   109 ###############
        0.5 to 1     4 #
         above 1     0 
luprox_mux2_1 S->Y rise_transition, 372 entries
        below -1    35 #####
      -1 to -0.5   110 ###############
   -0.5 to -0.25    71 ##########
      -0.25 to 0    27 ####
       0 to 0.25     7 #
     0.25 to 0.5    60 ########
        0.5 to 1    62 ########
         above 1     0 
luprox_mux2_1 S->Y cell_fall, 372 entries
        below -1     0 
      -1 to -0.5    12 ##
   -0.5 to -0.25    39 #####
      -0.25 to 0    90 ############
       0 to 0.25   123 #################
     0.25 to 0.5    77 ##########
        0.5 to 1    31 ####
         above 1     0 
luprox_mux2_1 S->Y fall_transition, 372 entries
        below -1     0 
      -1 to -0.5     0 
   -0.5 to -0.25     5 #
      -0.25 to 0    44 ######
       0 to 0.25   203 ###########################
     0.25 to 0.5    79 ###########
        0.5 to 1    40 #####
         above 1     1 
luprox_nand2_1 A->Y cell_rise, 372 entries
        below -1    52 #######
      -1 to -0.5   134 ##################
   -0.5 to -0.25    61 ########
      -0.25 to 0     5 #
       0 to 0.25    30 ####
     0.25 to 0.5    85 ###########
        0.5 to 1     5 #
         above 1     0 
luprox_nand2_1 A->Y rise_transition, 372 entries
        below -1    31 ####
      -1 to -0.5   107 ##############
   -0.5 to -0.25    76 ##########
      -0.25 to 0    21 ###
       0 to 0.25    20 ###
     0.25 to 0.5    52 #######
        0.5 to 1    58 ########
         above 1     7 #
luprox_nand2_1 A->Y cell_fall, 372 entries
        below -1     0 
      -1 to -0.5     2 
   -0.5 to -0.25    17 ##
      -0.25 to 0   135 ##################
       0 to 0.25   139 ###################
     0.25 to 0.5    47 ######
        0.5 to 1    14 ##
         above 1    18 ##
luprox_nand2_1 A->Y fall_transition, 372 entries
        below -1     2 
      -1 to -0.5    13 ##
   -0.5 to -0.25    44 ######
      -0.25 to 0   191 ##########################
       0 to 0.25   101 ##############
     0.25 to 0.5    21 ###
        0.5 to 1     0 
         above 1     0 
luprox_nand2_1 B->Y cell_rise, 372 entries
        below -1    62 ########
      -1 to -0.5   149 ####################
   -0.5 to -0.25    37 #####
      -0.25 to 0     3 
       0 to 0.25    40 #####
     0.25 to 0.5    77 ##########
        0.5 to 1     4 #
         above 1     0 
luprox_nand2_1 B->Y rise_transition, 372 entries
        below -1    43 ######
      -1 to -0.5    95 #############
   -0.5 to -0.25    83 ###########
      -0.25 to 0    16 ##
       0 to 0.25    19 ###
     0.25 to 0.5    58 ########
        0.5 to 1    55 #######
         above 1     3 
luprox_nand2_1 B->Y cell_fall, 372 entries
        below -1     0 
      -1 to -0.5     1 
   -0.5 to -0.25    18 ##
      -0.25 to 0   142 ###################
       0 to 0.25   141 ###################
     0.25 to 0.5    45 ######
        0.5 to 1    11 #
         above 1    14 ##
luprox_nand2_1 B->Y fall_transition, 372 entries
        below -1     0 
      -1 to -0.5     8 #
   -0.5 to -0.25    48 ######
      -0.25 to 0   169 #######################
       0 to 0.25   120 ################
     0.25 to 0.5    27 ####
        0.5 to 1     0 
         above 1     0 
luprox_nor2_1 A->Y cell_rise, 372 entries
        below -1     0 
      -1 to -0.5    62 ########
   -0.5 to -0.25   114 ###############
      -0.25 to 0    52 #######
       0 to 0.25    24 ###
     0.25 to 0.5    35 #####
        0.5 to 1    56 ########
         above 1    29 ####
luprox_nor2_1 A->Y rise_transition, 372 entries
        below -1     0 
      -1 to -0.5    43 ######
   -0.5 to -0.25    74 ##########
      -0.25 to 0    78 ##########
       0 to 0.25    51 #######
     0.25 to 0.5    15 ##
        0.5 to 1    51 #######
         above 1    60 ########
luprox_nor2_1 A->Y cell_fall, 372 entries
        below -1     0 
      -1 to -0.5     0 
   -0.5 to -0.25    18 ##
      -0.25 to 0   100 #############
       0 to 0.25   187 #########################
     0.25 to 0.5    34 #####
        0.5 to 1    14 ##
         above 1    19 ###
luprox_nor2_1 A->Y fall_transition, 372 entries
        below -1     0 
      -1 to -0.5     5 #
   -0.5 to -0.25    38 #####
      -0.25 to 0   178 ########################
       0 to 0.25   132 ##################
     0.25 to 0.5    19 ###
        0.5 to 1     0 
         above 1     0 
luprox_nor2_1 B->Y cell_rise, 372 entries
        below -1    28 ####
      -1 to -0.5   146 ####################
   -0.5 to -0.25    74 ##########
      -0.25 to 0     0 
       0 to 0.25    18 ##
     0.25 to 0.5    24 ###
        0.5 to 1    55 #######
         above 1    27 ####
luprox_nor2_1 B->Y rise_transition, 372 entries
        below -1     0 
      -1 to -0.5    41 ######
   -0.5 to -0.25    75 ##########
      -0.25 to 0    83 ###########
       0 to 0.25    48 ######
     0.25 to 0.5    13 ##
        0.5 to 1    59 ########
         above 1    53 #######
luprox_nor2_1 B->Y cell_fall, 372 entries
        below -1     0 
      -1 to -0.5     0 
   -0.5 to -0.25    18 ##
      -0.25 to 0    95 #############
       0 to 0.25   169 #######################
     0.25 to 0.5    52 #######
        0.5 to 1    22 ###
         above 1    16 ##
luprox_nor2_1 B->Y fall_transition, 372 entries
        below -1     0 
      -1 to -0.5     0 
   -0.5 to -0.25    26 ###
      -0.25 to 0   122 ################
       0 to 0.25   169 #######################
     0.25 to 0.5    55 #######
        0.5 to 1     0 
         above 1     0 
```

## Entries past the bound

771 of 11904 entries lie past the bound. The 40 largest follow.

- luprox_nand2_1 A->Y cell_fall at fast_cold at 1.5 ns, 0.0005 pF: table 15.66 ps, ngspice 0.3811 ps (+4008.7%, +7.64 of the bound)
- luprox_nor2_1 B->Y cell_fall at fast_cold at 1.5 ns, 0.0005 pF: table 34.68 ps, ngspice 20.45 ps (+69.6%, +7.11 of the bound)
- luprox_nand2_1 B->Y cell_fall at fast_cold at 1.5 ns, 0.0005 pF: table 28.33 ps, ngspice 15.29 ps (+85.2%, +6.52 of the bound)
- luprox_inv_1 A->Y cell_fall at fast_cold at 1.5 ns, 0.0005 pF: table -28.49 ps, ngspice -42.21 ps (+32.5%, +6.50 of the bound)
- luprox_nand2_1 A->Y cell_fall at fast_cold at 1.335 ns, 0.0007385 pF (between index values): table 29.45 ps, ngspice 16.6 ps (+77.4%, +6.43 of the bound)
- luprox_nor2_1 B->Y cell_fall at fast_cold at 1.335 ns, 0.0007385 pF (between index values): table 45.84 ps, ngspice 33.99 ps (+34.9%, +5.92 of the bound)
- luprox_nor2_1 A->Y cell_fall at fast_cold at 1.5 ns, 0.0005 pF: table -22.82 ps, ngspice -34.64 ps (+34.1%, +5.91 of the bound)
- luprox_nand2_1 A->Y cell_fall at fast_cold at 1.171 ns, 0.0005 pF: table 28.02 ps, ngspice 16.41 ps (+70.8%, +5.81 of the bound)
- luprox_inv_1 A->Y cell_fall at fast_cold at 1.335 ns, 0.0007385 pF (between index values): table -11.94 ps, ngspice -23.43 ps (+49.0%, +5.74 of the bound)
- luprox_nor2_1 B->Y cell_fall at fast_cold at 1.171 ns, 0.0005 pF: table 46.4 ps, ngspice 35.61 ps (+30.3%, +5.39 of the bound)
- luprox_nand2_1 B->Y cell_fall at fast_cold at 1.335 ns, 0.0007385 pF (between index values): table 41.45 ps, ngspice 30.9 ps (+34.1%, +5.27 of the bound)
- luprox_inv_1 A->Y cell_fall at fast_cold at 1.171 ns, 0.0005 pF: table -10.54 ps, ngspice -21.02 ps (+49.8%, +5.24 of the bound)
- luprox_nor2_1 A->Y cell_fall at fast_cold at 1.335 ns, 0.0007385 pF (between index values): table -5.83 ps, ngspice -15.62 ps (+62.7%, +4.90 of the bound)
- luprox_nand2_1 B->Y cell_fall at fast_cold at 1.171 ns, 0.0005 pF: table 40.06 ps, ngspice 30.77 ps (+30.2%, +4.65 of the bound)
- luprox_inv_1 A->Y cell_fall at kit_point at 1.5 ns, 0.0005 pF: table 23.61 ps, ngspice 14.42 ps (+63.8%, +4.60 of the bound)
- luprox_nor2_1 A->Y cell_fall at fast_cold at 1.171 ns, 0.0005 pF: table -3.254 ps, ngspice -12.25 ps (+73.4%, +4.50 of the bound)
- luprox_nand2_1 A->Y cell_fall at fast_cold at 1.042 ns, 0.001252 pF (between index values): table 52.83 ps, ngspice 43.53 ps (+21.4%, +4.27 of the bound)
- luprox_nand2_1 A->Y cell_fall at fast_cold at 0.9135 ns, 0.000977 pF: table 49 ps, ngspice 40.54 ps (+20.9%, +4.17 of the bound)
- luprox_inv_1 A->Y cell_fall at fast_cold at 1.042 ns, 0.001252 pF (between index values): table 16.28 ps, ngspice 7.99 ps (+103.8%, +4.15 of the bound)
- luprox_nor2_1 A->Y cell_fall at kit_point at 1.5 ns, 0.0005 pF: table 24.21 ps, ngspice 16.17 ps (+49.7%, +4.02 of the bound)
- luprox_inv_1 A->Y cell_fall at kit_point at 1.335 ns, 0.0007385 pF (between index values): table 34.57 ps, ngspice 26.85 ps (+28.8%, +3.86 of the bound)
- luprox_inv_1 A->Y cell_fall at fast_cold at 0.9135 ns, 0.000977 pF: table 15.07 ps, ngspice 7.443 ps (+102.4%, +3.81 of the bound)
- luprox_inv_1 A->Y cell_fall at kit_point at 1.171 ns, 0.0005 pF: table 30.27 ps, ngspice 23.11 ps (+31.0%, +3.58 of the bound)
- luprox_nor2_1 A->Y cell_fall at fast_cold at 1.042 ns, 0.001252 pF (between index values): table 22.86 ps, ngspice 15.79 ps (+44.8%, +3.53 of the bound)
- luprox_nor2_1 A->Y cell_fall at kit_point at 1.335 ns, 0.0007385 pF (between index values): table 36.48 ps, ngspice 29.89 ps (+22.1%, +3.30 of the bound)
- luprox_nor2_1 A->Y cell_fall at fast_cold at 0.9135 ns, 0.000977 pF: table 22.33 ps, ngspice 15.76 ps (+41.7%, +3.28 of the bound)
- luprox_nand2_1 A->Y cell_fall at kit_point at 1.5 ns, 0.0005 pF: table 76.51 ps, ngspice 66.26 ps (+15.5%, +3.10 of the bound)
- luprox_nor2_1 A->Y cell_fall at kit_point at 1.171 ns, 0.0005 pF: table 33.97 ps, ngspice 27.78 ps (+22.3%, +3.09 of the bound)
- luprox_nor2_1 B->Y cell_fall at fast_cold at 1.042 ns, 0.001252 pF (between index values): table 64.27 ps, ngspice 55.74 ps (+15.3%, +3.06 of the bound)
- luprox_inv_1 A->Y cell_fall at slow_hot at 1.5 ns, 0.0005 pF: table 73.3 ps, ngspice 63.69 ps (+15.1%, +3.02 of the bound)
- luprox_nor2_1 B->Y cell_rise at skew_np at 1.5 ns, 0.0005 pF: table 17 ps, ngspice 22.88 ps (-25.7%, -2.94 of the bound)
- luprox_nor2_1 B->Y cell_rise at skew_np at 1.335 ns, 0.0007385 pF (between index values): table 31.56 ps, ngspice 37.39 ps (-15.6%, -2.91 of the bound)
- luprox_nor2_1 B->Y cell_fall at fast_cold at 0.9135 ns, 0.000977 pF: table 62.13 ps, ngspice 54.26 ps (+14.5%, +2.90 of the bound)
- luprox_inv_1 A->Y cell_fall at fast_cold at 0.8131 ns, 0.001957 pF (between index values): table 39.37 ps, ngspice 33.72 ps (+16.7%, +2.82 of the bound)
- luprox_nor2_1 B->Y cell_fall at kit_point at 1.5 ns, 0.0005 pF: table 88.03 ps, ngspice 77.34 ps (+13.8%, +2.76 of the bound)
- luprox_inv_1 A->Y cell_fall at fast_cold at 0.7128 ns, 0.001527 pF: table 34.1 ps, ngspice 28.67 ps (+18.9%, +2.71 of the bound)
- luprox_nand2_1 B->Y cell_fall at kit_point at 1.5 ns, 0.0005 pF: table 82.08 ps, ngspice 72.66 ps (+13.0%, +2.59 of the bound)
- luprox_inv_1 A->Y cell_fall at fast_cold at 1.5 ns, 0.005831 pF: table 95.91 ps, ngspice 85.03 ps (+12.8%, +2.56 of the bound)
- luprox_inv_1 A->Y cell_fall at kit_point at 0.9135 ns, 0.000977 pF: table 47.29 ps, ngspice 41.93 ps (+12.8%, +2.56 of the bound)
- luprox_nand2_1 B->Y cell_fall at fast_cold at 1.042 ns, 0.001252 pF (between index values): table 63.43 ps, ngspice 56.38 ps (+12.5%, +2.50 of the bound)
