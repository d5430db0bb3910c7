# Validation at the unseen points

<!-- Written by luprox validate --every-cell --corners-only --models build/model --workers 2 -->

Each written delay and slew table is read by bilinear lookup, as OpenSTA reads it, and compared with ngspice running the kit on the cell's transistor netlist at the same point, input transition and load, with `reltol=1e-4` and a maximum step of 1 ps. ngspice gives the slowest of the side states and input edges that make the table's output edge. A share is the error in units of the bound of 5% or 2 ps, whichever is larger, positive where the table is larger. 12096 entries were judged in 1424.5 s on 2 workers.

## Points

- nominal: build/validation/every_cell/nominal/luprox_nominal.lib with 4 cells, judged on the whole grid
- kit_point: build/validation/every_cell/kit_point/luprox_kit_point.lib with 4 cells, judged on the whole grid
- fast_cold: build/validation/every_cell/fast_cold/luprox_fast_cold.lib with 4 cells, judged on the whole grid
- skew_pn: build/validation/every_cell/skew_pn/luprox_skew_pn.lib with 4 cells, judged on the whole grid
- skew_np: build/validation/every_cell/skew_np/luprox_skew_np.lib with 4 cells, judged on the whole grid
- slow_hot: build/validation/every_cell/slow_hot/luprox_slow_hot.lib with 4 cells, judged on the whole grid
- Whole-grid entries are kept one in 11 on a lattice that keeps every slew row, load column and index corner, so that the estimated 1089 core-s of ngspice fit the budget of 1200 core-s.
- The libraries took 1054.0 s and ngspice with the judging 370.5 s on 2 workers, against an estimate of 1089 core-s of ngspice.

## Tables

| cell | arc | table | entries | worst share | worst error | where | median of the share's size |
|---|---|---|---|---|---|---|---|
| luprox_inv_1 | A->Y | cell_rise | 378 | -5.06 | -57.0% (7.643 against 17.76 ps) | skew_np at 1.5 ns, 0.002984 pF | 0.73 |
| luprox_inv_1 | A->Y | rise_transition | 378 | -2.06 | -10.3% (65.15 against 72.64 ps) | slow_hot at 0.0597 ns, 0.004664 pF | 0.72 |
| luprox_inv_1 | A->Y | cell_fall | 378 | +1.47 | +7.3% (-39.11 against -42.21 ps) | fast_cold at 1.5 ns, 0.0005 pF | 0.41 |
| luprox_inv_1 | A->Y | fall_transition | 378 | +1.61 | +8.0% (176.5 against 163.4 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.29 |
| luprox_mux2_1 | A0->Y | cell_rise | 378 | -2.05 | -10.3% (799.8 against 891.2 ps) | slow_hot at 0.005 ns, 0.085 pF | 0.30 |
| luprox_mux2_1 | A0->Y | rise_transition | 378 | -2.08 | -10.4% (36.74 against 41.02 ps) | slow_hot at 0.2063 ns, 0.001221 pF | 0.55 |
| luprox_mux2_1 | A0->Y | cell_fall | 378 | -1.53 | -7.6% (151.3 against 163.9 ps) | slow_hot at 0.005 ns, 0.0005 pF | 0.48 |
| luprox_mux2_1 | A0->Y | fall_transition | 378 | -1.88 | -9.4% (44.09 against 48.68 ps) | slow_hot at 1.5 ns, 0.0005 pF | 0.38 |
| luprox_mux2_1 | A1->Y | cell_rise | 378 | -2.05 | -10.3% (796.1 against 887 ps) | slow_hot at 0.005 ns, 0.085 pF | 0.30 |
| luprox_mux2_1 | A1->Y | rise_transition | 378 | -2.05 | -10.2% (36.74 against 40.93 ps) | slow_hot at 0.2063 ns, 0.001221 pF | 0.56 |
| luprox_mux2_1 | A1->Y | cell_fall | 378 | -1.46 | -7.3% (155.5 against 167.7 ps) | slow_hot at 0.005 ns, 0.0005 pF | 0.50 |
| luprox_mux2_1 | A1->Y | fall_transition | 378 | -1.99 | -9.9% (43.14 against 47.9 ps) | slow_hot at 1.5 ns, 0.0005 pF | 0.37 |
| luprox_mux2_1 | S->Y | cell_rise | 378 | -2.42 | -12.1% (129.8 against 147.7 ps) | slow_hot at 0.005 ns, 0.0005 pF | 0.88 |
| luprox_mux2_1 | S->Y | rise_transition | 378 | -2.33 | -11.6% (49.63 against 56.17 ps) | slow_hot at 1.5 ns, 0.0005 pF | 0.50 |
| luprox_mux2_1 | S->Y | cell_fall | 378 | -2.09 | -10.5% (125.5 against 140.1 ps) | slow_hot at 0.005 ns, 0.0005 pF | 0.27 |
| luprox_mux2_1 | S->Y | fall_transition | 378 | -2.66 | -13.3% (45.83 against 52.87 ps) | slow_hot at 1.5 ns, 0.0005 pF | 0.35 |
| luprox_nand2_1 | A->Y | cell_rise | 378 | -5.64 | -28.2% (30.65 against 42.69 ps) | skew_np at 1.335 ns, 0.004197 pF (between index values) | 0.71 |
| luprox_nand2_1 | A->Y | rise_transition | 378 | -2.05 | -10.3% (71.05 against 79.19 ps) | slow_hot at 0.0597 ns, 0.004664 pF | 0.73 |
| luprox_nand2_1 | A->Y | cell_fall | 378 | -1.67 | -9.4% (32.27 against 35.61 ps) | slow_hot at 0.005 ns, 0.0005 pF | 0.52 |
| luprox_nand2_1 | A->Y | fall_transition | 378 | +1.29 | +6.5% (202.5 against 190.2 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.14 |
| luprox_nand2_1 | B->Y | cell_rise | 378 | -2.90 | -14.5% (40.48 against 47.36 ps) | slow_hot at 0.005 ns, 0.0005 pF | 0.57 |
| luprox_nand2_1 | B->Y | rise_transition | 378 | -1.81 | -9.0% (997.3 against 1096 ps) | slow_hot at 0.7128 ns, 0.085 pF | 0.94 |
| luprox_nand2_1 | B->Y | cell_fall | 378 | +3.20 | +30.3% (-14.68 against -21.08 ps) | skew_pn at 1.5 ns, 0.0005 pF | 0.13 |
| luprox_nand2_1 | B->Y | fall_transition | 378 | +1.74 | +8.7% (188.6 against 173.5 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.15 |
| luprox_nor2_1 | A->Y | cell_rise | 378 | -2.92 | -14.6% (52.96 against 62.03 ps) | slow_hot at 0.005 ns, 0.0005 pF | 0.36 |
| luprox_nor2_1 | A->Y | rise_transition | 378 | +1.80 | +9.1% (43.21 against 39.61 ps) | fast_cold at 0.009241 ns, 0.0006407 pF (between index values) | 0.99 |
| luprox_nor2_1 | A->Y | cell_fall | 378 | -2.42 | -30.0% (11.32 against 16.17 ps) | kit_point at 1.5 ns, 0.0005 pF | 0.36 |
| luprox_nor2_1 | A->Y | fall_transition | 378 | +1.07 | +5.4% (181.3 against 172.1 ps) | skew_np at 1.5 ns, 0.0005 pF | 0.28 |
| luprox_nor2_1 | B->Y | cell_rise | 378 | -2.26 | -11.3% (77.17 against 87.01 ps) | slow_hot at 0.005 ns, 0.0005 pF | 0.38 |
| luprox_nor2_1 | B->Y | rise_transition | 378 | +1.98 | +9.9% (74.25 against 67.55 ps) | fast_cold at 0.2644 ns, 0.0007815 pF | 1.05 |
| luprox_nor2_1 | B->Y | cell_fall | 378 | +2.86 | +78.8% (-1.537 against -7.257 ps) | skew_pn at 1.5 ns, 0.0005 pF | 0.25 |
| luprox_nor2_1 | B->Y | fall_transition | 378 | +1.20 | +6.0% (54.01 against 50.95 ps) | fast_cold at 0.3388 ns, 0.0005 pF | 0.35 |

## Histograms

Signed shares of the bound, one `#` for each 2% of the table's entries.

```
luprox_inv_1 A->Y cell_rise, 378 entries
        below -1   118 ################
      -1 to -0.5   107 ##############
   -0.5 to -0.25    30 ####
      -0.25 to 0    27 ####
       0 to 0.25    46 ######
     0.25 to 0.5    36 #####
        0.5 to 1    14 ##
         above 1     0 
luprox_inv_1 A->Y rise_transition, 378 entries
        below -1    43 ######
      -1 to -0.5    12 ##
   -0.5 to -0.25     8 #
      -0.25 to 0     0 
       0 to 0.25     3 
     0.25 to 0.5    58 ########
        0.5 to 1   185 ########################
         above 1    69 #########
luprox_inv_1 A->Y cell_fall, 378 entries
        below -1     9 #
      -1 to -0.5   107 ##############
   -0.5 to -0.25   119 ################
      -0.25 to 0    94 ############
       0 to 0.25    43 ######
     0.25 to 0.5     5 #
        0.5 to 1     0 
         above 1     1 
luprox_inv_1 A->Y fall_transition, 378 entries
        below -1     0 
      -1 to -0.5     0 
   -0.5 to -0.25    33 ####
      -0.25 to 0    52 #######
       0 to 0.25   101 #############
     0.25 to 0.5   142 ###################
        0.5 to 1    44 ######
         above 1     6 #
luprox_mux2_1 A0->Y cell_rise, 378 entries
        below -1    29 ####
      -1 to -0.5    18 ##
   -0.5 to -0.25    41 #####
      -0.25 to 0    93 ############
       0 to 0.25    72 ##########
     0.25 to 0.5    60 ########
        0.5 to 1    61 ########
         above 1     4 #
luprox_mux2_1 A0->Y rise_transition, 378 entries
        below -1    63 ########
      -1 to -0.5     0 
   -0.5 to -0.25     0 
      -0.25 to 0     7 #
       0 to 0.25    23 ###
     0.25 to 0.5   115 ###############
        0.5 to 1   137 ##################
         above 1    33 ####
luprox_mux2_1 A0->Y cell_fall, 378 entries
        below -1    15 ##
      -1 to -0.5    35 #####
   -0.5 to -0.25    17 ##
      -0.25 to 0    34 ####
       0 to 0.25    56 #######
     0.25 to 0.5    88 ############
        0.5 to 1   131 #################
         above 1     2 
luprox_mux2_1 A0->Y fall_transition, 378 entries
        below -1    25 ###
      -1 to -0.5    20 ###
   -0.5 to -0.25    54 #######
      -0.25 to 0     8 #
       0 to 0.25    39 #####
     0.25 to 0.5   165 ######################
        0.5 to 1    63 ########
         above 1     4 #
luprox_mux2_1 A1->Y cell_rise, 378 entries
        below -1    29 ####
      -1 to -0.5    18 ##
   -0.5 to -0.25    43 ######
      -0.25 to 0    92 ############
       0 to 0.25    71 #########
     0.25 to 0.5    61 ########
        0.5 to 1    61 ########
         above 1     3 
luprox_mux2_1 A1->Y rise_transition, 378 entries
        below -1    63 ########
      -1 to -0.5     0 
   -0.5 to -0.25     0 
      -0.25 to 0     6 #
       0 to 0.25    21 ###
     0.25 to 0.5   109 ##############
        0.5 to 1   140 ###################
         above 1    39 #####
luprox_mux2_1 A1->Y cell_fall, 378 entries
        below -1    14 ##
      -1 to -0.5    34 ####
   -0.5 to -0.25    17 ##
      -0.25 to 0    28 ####
       0 to 0.25    55 #######
     0.25 to 0.5    89 ############
        0.5 to 1   138 ##################
         above 1     3 
luprox_mux2_1 A1->Y fall_transition, 378 entries
        below -1    26 ###
      -1 to -0.5    18 ##
   -0.5 to -0.25    60 ########
      -0.25 to 0     6 #
       0 to 0.25    57 ########
     0.25 to 0.5   176 #######################
        0.5 to 1    34 ####
         above 1     1 
luprox_mux2_1 S->Y cell_rise, 378 entries
        below -1   180 ########################
      -1 to -0.5    72 ##########
   -0.5 to -0.25    52 #######
      -0.25 to 0    32 ####
       0 to 0.25    23 ###
     0.25 to 0.5    14 ##
        0.5 to 1     5 #
         above 1     0 
luprox_mux2_1 S->Y rise_transition, 378 entries
        below -1    64 ########
      -1 to -0.5    10 #
   -0.5 to -0.25     8 #
      -0.25 to 0    19 ###
       0 to 0.25    35 #####
     0.25 to 0.5   128 #################
        0.5 to 1    87 ############
         above 1    27 ####
luprox_mux2_1 S->Y cell_fall, 378 entries
        below -1    22 ###
      -1 to -0.5    50 #######
   -0.5 to -0.25    48 ######
      -0.25 to 0    60 ########
       0 to 0.25   122 ################
     0.25 to 0.5    76 ##########
        0.5 to 1     0 
         above 1     0 
luprox_mux2_1 S->Y fall_transition, 378 entries
        below -1    50 #######
      -1 to -0.5    74 ##########
   -0.5 to -0.25    60 ########
      -0.25 to 0    19 ###
       0 to 0.25    92 ############
     0.25 to 0.5    83 ###########
        0.5 to 1     0 
         above 1     0 
luprox_nand2_1 A->Y cell_rise, 378 entries
        below -1   116 ###############
      -1 to -0.5   108 ##############
   -0.5 to -0.25    30 ####
      -0.25 to 0    18 ##
       0 to 0.25    53 #######
     0.25 to 0.5    38 #####
        0.5 to 1    15 ##
         above 1     0 
luprox_nand2_1 A->Y rise_transition, 378 entries
        below -1    44 ######
      -1 to -0.5    14 ##
   -0.5 to -0.25     5 #
      -0.25 to 0     0 
       0 to 0.25     2 
     0.25 to 0.5    48 ######
        0.5 to 1   194 ##########################
         above 1    71 #########
luprox_nand2_1 A->Y cell_fall, 378 entries
        below -1    13 ##
      -1 to -0.5   181 ########################
   -0.5 to -0.25    98 #############
      -0.25 to 0    73 ##########
       0 to 0.25    11 #
     0.25 to 0.5     1 
        0.5 to 1     1 
         above 1     0 
luprox_nand2_1 A->Y fall_transition, 378 entries
        below -1     0 
      -1 to -0.5     4 #
   -0.5 to -0.25    54 #######
      -0.25 to 0    68 #########
       0 to 0.25   212 ############################
     0.25 to 0.5    31 ####
        0.5 to 1     7 #
         above 1     2 
luprox_nand2_1 B->Y cell_rise, 378 entries
        below -1    59 ########
      -1 to -0.5    98 #############
   -0.5 to -0.25    83 ###########
      -0.25 to 0    11 #
       0 to 0.25     1 
     0.25 to 0.5    58 ########
        0.5 to 1    67 #########
         above 1     1 
luprox_nand2_1 B->Y rise_transition, 378 entries
        below -1    42 ######
      -1 to -0.5    13 ##
   -0.5 to -0.25     6 #
      -0.25 to 0     1 
       0 to 0.25     1 
     0.25 to 0.5     5 #
        0.5 to 1   182 ########################
         above 1   128 #################
luprox_nand2_1 B->Y cell_fall, 378 entries
        below -1     1 
      -1 to -0.5     8 #
   -0.5 to -0.25    69 #########
      -0.25 to 0   114 ###############
       0 to 0.25   150 ####################
     0.25 to 0.5    23 ###
        0.5 to 1     9 #
         above 1     4 #
luprox_nand2_1 B->Y fall_transition, 378 entries
        below -1     0 
      -1 to -0.5     4 #
   -0.5 to -0.25    55 #######
      -0.25 to 0    76 ##########
       0 to 0.25   188 #########################
     0.25 to 0.5    37 #####
        0.5 to 1    14 ##
         above 1     4 #
luprox_nor2_1 A->Y cell_rise, 378 entries
        below -1    48 ######
      -1 to -0.5    47 ######
   -0.5 to -0.25    41 #####
      -0.25 to 0    69 #########
       0 to 0.25    76 ##########
     0.25 to 0.5    61 ########
        0.5 to 1    34 ####
         above 1     2 
luprox_nor2_1 A->Y rise_transition, 378 entries
        below -1    21 ###
      -1 to -0.5    39 #####
   -0.5 to -0.25     3 
      -0.25 to 0     0 
       0 to 0.25     2 
     0.25 to 0.5    12 ##
        0.5 to 1   136 ##################
         above 1   165 ######################
luprox_nor2_1 A->Y cell_fall, 378 entries
        below -1     4 #
      -1 to -0.5    88 ############
   -0.5 to -0.25   143 ###################
      -0.25 to 0    89 ############
       0 to 0.25    48 ######
     0.25 to 0.5     6 #
        0.5 to 1     0 
         above 1     0 
luprox_nor2_1 A->Y fall_transition, 378 entries
        below -1     0 
      -1 to -0.5     0 
   -0.5 to -0.25    30 ####
      -0.25 to 0    61 ########
       0 to 0.25   103 ##############
     0.25 to 0.5   151 ####################
        0.5 to 1    32 ####
         above 1     1 
luprox_nor2_1 B->Y cell_rise, 378 entries
        below -1    35 #####
      -1 to -0.5    37 #####
   -0.5 to -0.25    16 ##
      -0.25 to 0    34 ####
       0 to 0.25    72 ##########
     0.25 to 0.5   111 ###############
        0.5 to 1    69 #########
         above 1     4 #
luprox_nor2_1 B->Y rise_transition, 378 entries
        below -1    27 ####
      -1 to -0.5    34 ####
   -0.5 to -0.25     1 
      -0.25 to 0     1 
       0 to 0.25     2 
     0.25 to 0.5    19 ###
        0.5 to 1   106 ##############
         above 1   188 #########################
luprox_nor2_1 B->Y cell_fall, 378 entries
        below -1     4 #
      -1 to -0.5    35 #####
   -0.5 to -0.25   131 #################
      -0.25 to 0    86 ###########
       0 to 0.25   107 ##############
     0.25 to 0.5     9 #
        0.5 to 1     3 
         above 1     3 
luprox_nor2_1 B->Y fall_transition, 378 entries
        below -1     0 
      -1 to -0.5     0 
   -0.5 to -0.25    22 ###
      -0.25 to 0    73 ##########
       0 to 0.25    54 #######
     0.25 to 0.5   118 ################
        0.5 to 1   105 ##############
         above 1     6 #
```

## Entries past the bound

1935 of 12096 entries lie past the bound. The 40 largest follow.

- luprox_nand2_1 A->Y cell_rise at skew_np at 1.335 ns, 0.004197 pF (between index values): table 30.65 ps, ngspice 42.69 ps (-28.2%, -5.64 of the bound)
- luprox_nand2_1 A->Y cell_rise at skew_np at 1.5 ns, 0.002984 pF: table -7.303 ps, ngspice 3.819 ps (-291.2%, -5.56 of the bound)
- luprox_inv_1 A->Y cell_rise at skew_np at 1.5 ns, 0.002984 pF: table 7.643 ps, ngspice 17.76 ps (-57.0%, -5.06 of the bound)
- luprox_nand2_1 A->Y cell_rise at skew_np at 1.171 ns, 0.00373 pF: table 32.32 ps, ngspice 42.79 ps (-24.5%, -4.90 of the bound)
- luprox_inv_1 A->Y cell_rise at skew_np at 1.335 ns, 0.004197 pF (between index values): table 41.76 ps, ngspice 52.71 ps (-20.8%, -4.15 of the bound)
- luprox_inv_1 A->Y cell_rise at skew_np at 1.171 ns, 0.00373 pF: table 40.64 ps, ngspice 50.15 ps (-19.0%, -3.79 of the bound)
- luprox_nand2_1 B->Y cell_fall at skew_pn at 1.5 ns, 0.0005 pF: table -14.68 ps, ngspice -21.08 ps (+30.3%, +3.20 of the bound)
- luprox_nor2_1 A->Y cell_rise at slow_hot at 0.005 ns, 0.0005 pF: table 52.96 ps, ngspice 62.03 ps (-14.6%, -2.92 of the bound)
- luprox_nand2_1 A->Y cell_rise at skew_np at 1.042 ns, 0.005247 pF (between index values): table 67.24 ps, ngspice 78.72 ps (-14.6%, -2.92 of the bound)
- luprox_nand2_1 B->Y cell_rise at slow_hot at 0.005 ns, 0.0005 pF: table 40.48 ps, ngspice 47.36 ps (-14.5%, -2.90 of the bound)
- luprox_nand2_1 A->Y cell_rise at slow_hot at 0.005 ns, 0.0005 pF: table 26.53 ps, ngspice 32.26 ps (-17.8%, -2.87 of the bound)
- luprox_nor2_1 B->Y cell_fall at skew_pn at 1.5 ns, 0.0005 pF: table -1.537 ps, ngspice -7.257 ps (+78.8%, +2.86 of the bound)
- luprox_nand2_1 A->Y cell_rise at slow_hot at 0.009241 ns, 0.0006407 pF (between index values): table 29.33 ps, ngspice 34.96 ps (-16.1%, -2.81 of the bound)
- luprox_inv_1 A->Y cell_rise at skew_np at 1.5 ns, 0.0005 pF: table -59.46 ps, ngspice -52.23 ps (-13.8%, -2.77 of the bound)
- luprox_inv_1 A->Y cell_rise at slow_hot at 0.005 ns, 0.01139 pF: table 108.1 ps, ngspice 125.1 ps (-13.6%, -2.72 of the bound)
- luprox_nand2_1 A->Y cell_rise at skew_np at 0.9135 ns, 0.004664 pF: table 63.92 ps, ngspice 73.87 ps (-13.5%, -2.70 of the bound)
- luprox_nand2_1 B->Y cell_rise at slow_hot at 0.009241 ns, 0.0006407 pF (between index values): table 43.35 ps, ngspice 50.1 ps (-13.5%, -2.69 of the bound)
- luprox_nor2_1 A->Y cell_rise at slow_hot at 0.009241 ns, 0.0006407 pF (between index values): table 55.87 ps, ngspice 64.52 ps (-13.4%, -2.68 of the bound)
- luprox_nand2_1 A->Y cell_rise at slow_hot at 0.005 ns, 0.01139 pF: table 112.8 ps, ngspice 130.2 ps (-13.4%, -2.68 of the bound)
- luprox_inv_1 A->Y cell_rise at slow_hot at 0.01348 ns, 0.009113 pF: table 93.79 ps, ngspice 108.2 ps (-13.4%, -2.67 of the bound)
- luprox_mux2_1 S->Y fall_transition at slow_hot at 1.5 ns, 0.0005 pF: table 45.83 ps, ngspice 52.87 ps (-13.3%, -2.66 of the bound)
- luprox_nand2_1 B->Y cell_rise at skew_np at 1.5 ns, 0.002984 pF: table 46.69 ps, ngspice 53.79 ps (-13.2%, -2.64 of the bound)
- luprox_inv_1 A->Y cell_rise at slow_hot at 0.009241 ns, 0.01282 pF (between index values): table 121 ps, ngspice 139.4 ps (-13.2%, -2.63 of the bound)
- luprox_nand2_1 A->Y cell_rise at slow_hot at 0.01348 ns, 0.009113 pF: table 99.07 ps, ngspice 114 ps (-13.1%, -2.61 of the bound)
- luprox_nand2_1 A->Y cell_rise at slow_hot at 0.009241 ns, 0.01282 pF (between index values): table 126 ps, ngspice 144.9 ps (-13.0%, -2.60 of the bound)
- luprox_inv_1 A->Y cell_rise at slow_hot at 0.02093 ns, 0.01025 pF (between index values): table 106 ps, ngspice 121.4 ps (-12.7%, -2.54 of the bound)
- luprox_inv_1 A->Y cell_rise at skew_np at 1.042 ns, 0.005247 pF (between index values): table 72.84 ps, ngspice 83.34 ps (-12.6%, -2.52 of the bound)
- luprox_nand2_1 A->Y cell_rise at skew_np at 0.3864 ns, 0.0006407 pF (between index values): table 19.66 ps, ngspice 24.69 ps (-20.4%, -2.52 of the bound)
- luprox_nand2_1 A->Y cell_rise at slow_hot at 0.02093 ns, 0.01025 pF (between index values): table 111.4 ps, ngspice 127.3 ps (-12.5%, -2.50 of the bound)
- luprox_inv_1 A->Y cell_rise at slow_hot at 0.005 ns, 0.0005 pF: table 21.7 ps, ngspice 26.68 ps (-18.6%, -2.49 of the bound)
- luprox_inv_1 A->Y cell_rise at slow_hot at 0.02837 ns, 0.007289 pF: table 85.78 ps, ngspice 97.85 ps (-12.3%, -2.47 of the bound)
- luprox_nand2_1 A->Y cell_rise at skew_np at 0.3016 ns, 0.001001 pF (between index values): table 29.96 ps, ngspice 34.87 ps (-14.1%, -2.45 of the bound)
- luprox_nand2_1 A->Y cell_rise at slow_hot at 0.02837 ns, 0.007289 pF: table 91.28 ps, ngspice 103.9 ps (-12.1%, -2.42 of the bound)
- luprox_nor2_1 A->Y cell_fall at kit_point at 1.5 ns, 0.0005 pF: table 11.32 ps, ngspice 16.17 ps (-30.0%, -2.42 of the bound)
- luprox_mux2_1 S->Y cell_rise at slow_hot at 0.005 ns, 0.0005 pF: table 129.8 ps, ngspice 147.7 ps (-12.1%, -2.42 of the bound)
- luprox_nand2_1 A->Y cell_rise at fast_cold at 1.5 ns, 0.0005 pF: table 173.3 ps, ngspice 196.9 ps (-12.0%, -2.40 of the bound)
- luprox_nand2_1 A->Y cell_rise at skew_np at 1.5 ns, 0.0005 pF: table -75.69 ps, ngspice -67.59 ps (-12.0%, -2.40 of the bound)
- luprox_inv_1 A->Y cell_rise at slow_hot at 0.009241 ns, 0.0006407 pF (between index values): table 24.33 ps, ngspice 29.12 ps (-16.5%, -2.40 of the bound)
- luprox_nand2_1 B->Y cell_rise at slow_hot at 0.005 ns, 0.01139 pF: table 128.5 ps, ngspice 145.8 ps (-11.9%, -2.38 of the bound)
- luprox_inv_1 A->Y cell_rise at skew_np at 0.9135 ns, 0.004664 pF: table 67.62 ps, ngspice 76.73 ps (-11.9%, -2.37 of the bound)
