# Model fit

This report was written by `luprox fit --device all --workers 8 --report reports/fit.md` at commit 4ba8103. The whole fit took 5928 s on 8 workers, the 2 devices side by side on 4 each.

Each device's model is BSIM4 v4.5 whose free parameters follow equation 6 of "TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2). The nominal values come from a staged fit that starts at the BSIM4 defaults, and the indices from the greedy search of equations 13 to 15. The objective is equation 8: the sum over quantities of the mean squared relative error over training points and bias points, plus the bound penalty and the ridge. Every quantity is compared at the device terminals, with the inner nodes behind the outer diffusion resistors solved, and the admittances at the decks' 1 MHz.

## sky130_fd_pr__nfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 0.818 | 1.478 | 64804 | 92 | 17201 | 37 |
| gm | 1.334 | 2.454 | 61758 | 3138 | 16249 | 989 |
| gds | 1.194 | 1.921 | 64896 | 0 | 17238 | 0 |
| cg | 0.486 | 0.616 | 4992 | 0 | 1326 | 0 |
| cd | 0.835 | 1.237 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 0 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 0.796 | 2.798 | 128 |
| unseen | 1.837 | 5.411 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 0.739 (+0.01) | 1.129 (-0.12) | 1.189 (+0.07) | 0.565 (+0.02) |
| gm | 2.750 (-0.03) | 1.582 (-0.16) | 1.190 (+0.08) | 0.728 (-0.03) |
| gds | 0.860 (+0.12) | 1.301 (-0.09) | 1.331 (-0.03) | 1.203 (-0.03) |
| cg | 0.519 (-0.47) | 0.387 (-0.16) | 0.345 (+0.17) | 0.534 (+0.21) |
| cd | 0.927 (+0.14) | none | none | 0.731 (-0.24) |

### Free parameters

The free list is the kit's structure as `scripts/kit_structure.py` measures it (`config/free_parameters.toml`): 75 parameters. toxe is set by the oxide stage and lint once, equal to the overlap stage's dlc, and both are held. At every point cgdo follows cgso, cjswgs follows cjsws, mjswgs follows mjsws, pbswgs follows pbsws: the drain side's overlaps equal the source side's, because the device is symmetric, and the gate-edge junction values follow the sidewall's, as bsim4v5 takes them when a card leaves them out.

These free parameters were dropped before the first stage, because their sensitivity column over the training biases of the search's subset is, within a relative residual of 1e-6, a combination of the kept columns named (the largest shares first). They stay at their start values.

| parameter | carried by | relative residual |
|---|---|---|
| k3 | vth0 | 4.7e-15 |
| k3b | k2 | 4e-15 |
| w0 | vth0 | 4.7e-15 |
| cf | cgso | 4.6e-16 |
| jsws | jss | 5.6e-15 |
| wint | u0, vsat, vth0 | 3.8e-15 |

At the start values alpha0, alpha1, beta0 move no training quantity (a zero sensitivity column); they stay free and each stage holds them while they have no effect.

### Stages of the nominal fit

The oxide stage sets toxe where the model's slope of the Cg at Vgs 1.8 V (Vds and Vbs zero) against L over the 128 training points equals the data's, 5.0635e-09 F/m: 4.06 nm at the start values, and 4.112 nm (the model's slope 5.0635e-09 F/m) once the threshold and body effect are fitted, where it is held.

rsh and rdsw start from the linear-region resistance (Vgs 1.8 V, Vds 0.05 V) as a line in length over 52 points within 30 C of 25 C: 801.4 ohm at L = 2 lint = 57.1 nm, half of it on the two outer resistors (rsh 200.4 ohm a square) and half on rdsw (260.5 ohm um). The vth0 term on the threshold deviation starts at the shift that defines the deviation (a1 = +0.075 V).

Each stage frees its own parameters, which join the free list there, and the objective before and after gives the residual they removed on the stage's data. Every stage ran until Ceres reported convergence. A parameter without effect on a stage's data at its start is held there and named.

| stage | points | rows | iterations | objective before | after | seconds | parameters moved | at a bound | held without effect |
|---|---|---|---|---|---|---|---|---|---|
| threshold and mobility | 8 | 112 | 4 | 0.73216 | 0.017595 | 0.0 | vth0 0.4198, u0 0.03976 | none | none |
| mobility degradation | 8 | 112 | 7 | 0.017595 | 0.0015194 | 0.0 | vth0 0.4403, u0 0.02062, ua -1.778e-09, ub 2.429e-18 | none | none |
| body effect | 8 | 304 | 4 | 0.069254 | 0.0028137 | 0.0 | k1 0.5408, k2 -0.05896, uc 9.324e-11 | none | none |
| overlaps | 8 | 312 | 2 | 0.092018 | 0.0050214 | 0.1 | dlc 2.854e-08, cgso 2.686e-10 | none | none |
| threshold and mobility with lint | 8 | 304 | 5 | 0.081908 | 0.021162 | 0.1 | vth0 0.4752, u0 0.01818 | none | none |
| mobility degradation with lint | 8 | 304 | 37 | 0.021162 | 0.010636 | 0.3 | vth0 0.4633, u0 0.04478, ua 1.655e-09, ub 0 | ub | none |
| body effect with lint | 8 | 304 | 3 | 0.010636 | 0.0070982 | 0.0 | k1 0.4941, k2 -0.02113, uc 7.678e-11 | none | none |
| subthreshold | 8 | 406 | 3 | 4.9077 | 0.018525 | 0.0 | voff -0.3379, voffl 2.339e-08, nfactor 2.717 | none | none |
| series resistance | 8 | 1042 | 17 | 0.23199 | 0.21794 | 0.5 | rdsw 1242, prwg 6.718 | none | none |
| short channel and DIBL | 8 | 2068 | 67 | 0.94912 | 0.087966 | 3.4 | lpe0 1.903e-07, lpeb 2.682e-09, dvt0 2.366, dsub 0.1824, eta0 0, etab -0.002026, cdsc 0.0004049, cdscd 0.0007374 | eta0 | none |
| saturation | 8 | 5108 | 27 | 0.077154 | 0.064138 | 3.4 | vsat 1.251e+05, a0 3.178, ags -1, keta 0.01577 | ags, a2 | none |
| output resistance | 8 | 6948 | 16 | 1.2765 | 0.10972 | 2.3 | pclm 0.08358, pdiblc1 0.02171, pdiblc2 0.06097, pdiblcb -0.1082, drout 0.4783, pscbe1 1e+11, pscbe2 0.6891 | pscbe1, alpha0, alpha1, beta0 | alpha0, alpha1, beta0 |
| temperature | 8 | 8463 | 40 | 0.20346 | 0.13252 | 3.4 | kt1 -0.2401, kt2 -0.04963, ute -3, ua1 -1e-08, ub1 9.748e-18, uc1 8.495e-10, at 0 | ute, ua1, at | none |
| charges | 8 | 8838 | 6 | 0.15793 | 0.14961 | 0.9 | dlc 1.86e-08, cgso 1.925e-10, cgbo 1.048e-10, voffcv -0.197, noff 3.369, moin 15.58 | none | none |
| junctions | 8 | 9350 | 22 | 1.2568 | 0.14627 | 3.4 | cjs 0.00103, mjs 0.9, pbs 1.429, cjsws 1.255e-10, mjsws 0.6842, pbsws 1.3, jss 0.03245, njs 1.985 | mjs | none |
| junction temperature | 8 | 9290 | 3 | 0.13088 | 0.1301 | 0.6 | tpb -0.0005276, tcj 6.395e-05, tcjsw 0.0004211, xtis 8.878 | none | none |
| all free parameters | 128 | 36638 | 62 | 0.16851 | 0.010659 | 342.9 | dlc 9.183e-09, dwc 8.436e-09, vth0 0.5218, k1 0.7746, k2 -0.124, lpe0 4.89e-08, lpeb -3.92e-08, dvt0 0, dsub 0.03092, drout 0.05774, eta0 0.0001076, etab -9.386e-05, voff -0.1702, voffl 9.85e-10, nfactor 2.412, cdsc 0.0001042, cdscd 0.001285, u0 0.03913, ua 8.091e-10, uc 2.85e-11, ud 1e+16, vsat 1.405e+05, a0 1.933, a2 0.5381, keta -0.01197, pclm 0.2017, pdiblc1 0.0002088, pdiblc2 0.02734, pdiblcb -0.04212, rdsw 4610, prwg 40.12, rsh 137.1, kt1 -0.2564, kt2 -0.02945, ua1 -4.906e-09, ub1 4.52e-18, uc1 8.789e-11, at 3.079e+04, cgso 1.585e-10, cgbo 0, voffcv -0.1844, noff 3.297, moin 9.651, cjs 0.001616, pbs 1.171, cjsws 7.58e-11, mjsws 0.1139, pbsws 0.6211, jss 0.004353, njs 1.257, xtis 1, tpb -0.002548, tcj 0.001369, tcjsw -0.003832 | dvt0, ub, ud, ags, pscbe1, alpha0, alpha1, beta0, ute, cgbo, mjs, xtis | pscbe1, pscbe2, alpha0, alpha1, beta0 |

### Chosen indices

The search starts at an objective of 0.0106587 on its subset of the biases.

| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | refit iterations | kept | candidates left out as copies | seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | eta0 | length | 0.00961929 | 0.00966695 | 0.00310011 | 9.30 | 269 | yes | 8 | 1181.8 |
| 2 | kt1 | length | 0.00276867 | 0.00276681 | 0.00231028 | 10.75 | 20 | yes | 8 | 129.5 |
| 3 | nfactor | length | 0.0021022 | 0.00209957 | 0.00186689 | 9.12 | 10 | yes | 8 | 93.6 |
| 4 | cdscd | length | 0.00178321 | 0.00178465 | 0.00116099 | 4.41 | 51 | yes | 8 | 240.5 |
| 5 | vsat | length | 0.00109772 | 0.00109769 | 0.000970885 | 5.45 | 127 | yes | 8 | 700.3 |
| 6 | rsh | length | 0.000938431 | 0.000938476 | 0.000912728 | 3.34 | 42 | yes | 8 | 232.0 |
| 7 | lpe0 | length | 0.000887127 | 0.000887204 | 0.000528201 | 2.80 | 218 | yes | 8 | 1245.4 |
| 8 | rdsw | threshold | 0.000515735 | 0.000515728 | 0.000504173 | 2.36 | 72 | yes | 8 | 381.0 |
| 9 | at | length | 0.000496793 | 0.000496583 | 0.000494537 | 1.51 | 18 | yes | 8 | 113.5 |
| 10 | noff | length | 0.000487687 | 0.000487739 | 0.000486824 | 1.37 | 29 | yes | 8 | 158.4 |
| 11 | pclm | length | 0.000482965 | 0.000482963 | not run | 0.79 | - | no | 8 | 3.4 |

After the last refit on every bias (28 iterations, converged) the objective is 0.000481824.

The gain is that of the index fitted alone, with every other value held. A step is kept when that gain is at least 1% of the objective, and the search stops at the first that is not or after 16 indices. A candidate whose three columns are zero, or lie within a relative residual of 1e-6 of the span of the chosen terms' and the earlier candidates' columns, is left out of its step.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | 0.0745708 | -0.000257074 | 0.000176382 | V |
| eta0 | length | 0.0210385 | -0.00202768 | -0.00107519 | - |
| kt1 | length | -0.00919893 | 0.0050411 | 0.00263213 | V |
| nfactor | length | -0.0566944 | 0.373388 | -0.0823712 | - |
| cdscd | length | 0.000300663 | -0.00012752 | 9.03493e-05 | F/(V m^2) |
| vsat | length | 11551.3 | 3181.3 | 9.55747 | m/s |
| rsh | length | -30.8343 | -6.19382 | -3.82571 | ohm/sq |
| lpe0 | length | 1.22034e-08 | 8.36042e-09 | -1.90041e-09 | m |
| rdsw | threshold | -25.8925 | -5.99072 | -8.74576 | ohm um |
| at | length | -14057.2 | -9233.96 | -313.391 | m/s |
| noff | length | -0.296923 | 0.0238894 | 0.113116 | - |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| toxe | 4.11191e-09 | m |
| lint | 2.85444e-08 | m |
| wint | 0 | m |
| dlc | 2.1588e-09 | m |
| dwc | 4.47701e-08 | m |
| vth0 | 0.272411 | V |
| k1 | 0.66076 | V^0.5 |
| k2 | -0.102238 | - |
| k3 | 80 | - |
| k3b | 0 | 1/V |
| w0 | 2.5e-06 | m |
| lpe0 | 2.23333e-07 | m |
| lpeb | 2.35563e-09 | m |
| dvt0 | 1.32108 | - |
| dsub | 0.317568 | - |
| drout | 1.38779 | - |
| eta0 | 0.0218997 | - |
| etab | -0.00988312 | 1/V |
| voff | -0.133821 | V |
| voffl | -3.38433e-09 | V m |
| nfactor | 2.28321 | - |
| cdsc | 3.30585e-05 | F/m^2 |
| cdscd | 0.00148739 | F/(V m^2) |
| u0 | 0.0200807 | m^2/(V s) |
| ua | -1.49134e-09 | m/V |
| ub | 2.63676e-18 | (m/V)^2 |
| uc | 1.24573e-10 | m/V^2 |
| ud | 9.55615e+13 | m^-2 |
| vsat | 171601 | m/s |
| a0 | 1.3545 | - |
| ags | 0.148527 | 1/V |
| a2 | 0.424392 | - |
| keta | -0.0247232 | 1/V |
| pclm | 0.167016 | - |
| pdiblc1 | 3.29114 | - |
| pdiblc2 | 0.00989851 | - |
| pdiblcb | -0.0905715 | 1/V |
| pscbe1 | 1e+11 | V/m |
| pscbe2 | 1 | m/V |
| rdsw | 485.372 | ohm um |
| prwg | 3.65381 | 1/V |
| rsh | 88.3025 | ohm/sq |
| alpha0 | 0 | A m/V |
| alpha1 | 0 | A/V |
| beta0 | 0 | V |
| kt1 | -0.244309 | V |
| kt2 | -0.029585 | - |
| ute | -1.4152 | - |
| ua1 | 2.6324e-10 | m/V |
| ub1 | 4.27102e-20 | (m/V)^2 |
| uc1 | 9.11859e-11 | m/V^2 |
| at | 48037.4 | m/s |
| cgso | 1.85532e-10 | F/m |
| cgdo | 1.85532e-10 | F/m |
| cgbo | 2e-10 | F/m |
| cf | 1.00855e-10 | F/m |
| voffcv | -0.175153 | V |
| noff | 3.33696 | - |
| moin | 11.9255 | - |
| cjs | 0.0017983 | F/m^2 |
| mjs | 0.9 | - |
| pbs | 1.24995 | V |
| cjsws | 5.82774e-11 | F/m |
| mjsws | 0.05 | - |
| pbsws | 1.5 | V |
| cjswgs | 5.82774e-11 | F/m |
| mjswgs | 0.05 | - |
| pbswgs | 1.5 | V |
| jss | 0.00462427 | A/m^2 |
| jsws | 0 | A/m |
| njs | 1.28646 | - |
| xtis | 1.76885 | - |
| tpb | -0.000866473 | V/K |
| tcj | 0.000743854 | 1/K |
| tcjsw | -0.00186742 | 1/K |

toxe is held at the oxide stage's value, each follower at its leader's, and the dropped parameters at their start values.

### Time

| stage | seconds |
|---|---|
| read data | 0.5 |
| nominal stages | 364.3 |
| greedy search | 4479.4 |
| last refit on every bias | 584.3 |
| accuracy check | 0.2 |

## sky130_fd_pr__pfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 11.111 | 14.756 | 64836 | 60 | 17212 | 26 |
| gm | 24.927 | 22.724 | 62075 | 2821 | 16222 | 1016 |
| gds | 18.879 | 23.106 | 64896 | 0 | 17238 | 0 |
| cg | 3.320 | 4.562 | 4992 | 0 | 1326 | 0 |
| cd | 1.973 | 2.255 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 0 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 9.055 | 29.999 | 128 |
| unseen | 13.297 | 32.006 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 17.105 (-8.16) | 15.849 (-8.74) | 11.640 (+1.75) | 5.958 (-0.12) |
| gm | 64.768 (-24.82) | 22.043 (-9.51) | 12.471 (+3.07) | 6.165 (-0.41) |
| gds | 32.244 (-20.19) | 22.429 (-11.91) | 17.965 (-2.94) | 11.353 (-0.72) |
| cg | 4.149 (-1.53) | 5.101 (-2.35) | 3.217 (+0.68) | 2.271 (+1.10) |
| cd | 1.599 (+0.22) | none | none | 2.286 (-0.78) |

### Free parameters

The free list is the kit's structure as `scripts/kit_structure.py` measures it (`config/free_parameters.toml`): 89 parameters. toxe is set by the oxide stage and lint once, equal to the overlap stage's dlc, and both are held. At every point cgdo follows cgso, cgdl follows cgsl, cjswgs follows cjsws, mjswgs follows mjsws, pbswgs follows pbsws, tcjswg follows tcjsw: the drain side's overlaps equal the source side's, because the device is symmetric, and the gate-edge junction values follow the sidewall's, as bsim4v5 takes them when a card leaves them out.

These free parameters were dropped before the first stage, because their sensitivity column over the training biases of the search's subset is, within a relative residual of 1e-6, a combination of the kept columns named (the largest shares first). They stay at their start values.

| parameter | carried by | relative residual |
|---|---|---|
| k3 | vth0 | 5.7e-15 |
| k3b | k2 | 3.8e-15 |
| w0 | vth0 | 5.3e-15 |
| cf | cgso | 2.4e-16 |
| jsws | jss | 1.4e-15 |
| wint | u0, vsat, vth0 | 3.8e-15 |

At the start values b1, alpha0, alpha1, beta0, agidl, bgidl, cgidl, egidl, ngate move no training quantity (a zero sensitivity column); they stay free and each stage holds them while they have no effect.

### Stages of the nominal fit

The oxide stage sets toxe where the model's slope of the Cg at Vgs 1.8 V (Vds and Vbs zero) against L over the 128 training points equals the data's, 7.3937e-09 F/m: 4.291 nm at the start values, and 4.329 nm (the model's slope 7.3937e-09 F/m) once the threshold and body effect are fitted, where it is held.

agidl starts at 0.1165 1/ohm before the junction stage: at Vgs 0, Vds 1.8 V and Vbs 1.8 V of `build/data/pfet_01v8/training_121.csv`, the data's 4.543e-12 A less the model's 3.6e-12 A without GIDL, over 8.093e-12 A per unit agidl.

rsh and rdsw start from the linear-region resistance (Vgs 1.8 V, Vds 0.05 V) as a line in length over 52 points within 30 C of 25 C: 1815.1 ohm at L = 2 lint = 55.6 nm, half of it on the two outer resistors (rsh 453.8 ohm a square) and half on rdsw (907.6 ohm um). The vth0 term on the threshold deviation starts at the shift that defines the deviation (a1 = -0.075 V).

Each stage frees its own parameters, which join the free list there, and the objective before and after gives the residual they removed on the stage's data. Every stage ran until Ceres reported convergence. A parameter without effect on a stage's data at its start is held there and named.

| stage | points | rows | iterations | objective before | after | seconds | parameters moved | at a bound | held without effect |
|---|---|---|---|---|---|---|---|---|---|
| threshold and mobility | 8 | 112 | 5 | 1.524 | 0.028818 | 0.0 | vth0 -0.5343, u0 0.009935 | none | none |
| mobility degradation | 8 | 112 | 33 | 0.028818 | 0.022788 | 0.1 | vth0 -0.5206, u0 0.003395, ua -2e-09, ub 2.114e-18 | ua | none |
| body effect | 8 | 288 | 3 | 0.067062 | 0.020419 | 0.0 | k1 0.5424, k2 -0.06085, uc 4.65e-11 | none | none |
| overlaps | 8 | 312 | 2 | 0.050635 | 0.010238 | 0.1 | dlc 2.778e-08, cgso 1.002e-10, cgsl 9.405e-11 | none | none |
| threshold and mobility with lint | 8 | 288 | 5 | 0.085821 | 0.033338 | 0.1 | vth0 -0.5458, u0 0.002981 | none | none |
| mobility degradation with lint | 8 | 288 | 4 | 0.033338 | 0.029053 | 0.0 | vth0 -0.5309, u0 0.002405, ub 1.85e-18 | ua | none |
| body effect with lint | 8 | 288 | 4 | 0.029053 | 0.020145 | 0.0 | k1 0.488, k2 -0.00249, uc 4.005e-11 | none | none |
| subthreshold | 8 | 450 | 56 | 22.205 | 0.37677 | 0.5 | voff -0.2613, nfactor 5 | nfactor | none |
| series resistance | 8 | 1044 | 30 | 1.1643 | 1.1589 | 0.7 | rdsw 195.4, prwg 0, prwb 2.236 | prwg | none |
| short channel and DIBL | 8 | 2746 | 49 | 1.4878 | 0.54193 | 4.9 | lpe0 2.373e-07, dvt0 1.448, dvt1 0.4368, dvt2 -0.006767, dsub 1.217, eta0 1, etab 0, cdsc 0.01, cdscb 0.0009702 | eta0, etab, cdsc, cit | none |
| saturation | 8 | 5626 | 66 | 0.45257 | 0.32278 | 6.5 | vsat 3e+05, a0 5.073, ags 9.798, b0 -5e-07, keta -0.0584 | vsat, a2, b0 | b1 |
| output resistance | 8 | 7226 | 71 | 0.33337 | 0.29737 | 10.3 | pclm 2.564, pdiblc1 10, pdiblc2 0, pdiblcb -0.07775, drout 1.363, pscbe1 3.962e+08, pscbe2 0.0001114 | pdiblc1, pdiblc2, alpha0, alpha1, beta0 | alpha0, alpha1, beta0 |
| temperature | 8 | 8934 | 26 | 8.2476 | 0.24043 | 5.4 | kt1 -0.7255, kt2 -0.1044, ute -0.5, ua1 -3.157e-10, ub1 1.842e-18, uc1 1.551e-10, at 0 | ute, at | none |
| charges | 8 | 9507 | 36 | 0.24587 | 0.23135 | 5.1 | dlc 6.22e-09, cgso 6.94e-11, cgsl 0, voffcv -0.2217, noff 2.857, moin 30 | cgsl, moin | none |
| junctions | 8 | 10025 | 43 | 2.5004 | 0.23812 | 21.2 | cjs 0.0005486, mjs 0.9, pbs 1.335, cjsws 1.413e-10, mjsws 0.9, pbsws 1.417, jss 1e-09, njs 1.069, agidl 0, bgidl 2.31e+09, cgidl 13.29, egidl 0.4565 | mjs, mjsws, jss, agidl | none |
| junction temperature | 8 | 9762 | 3 | 0.25737 | 0.25731 | 0.9 | tpb -0.001655, tcj -0.004693, tpbsw -0.001003, tcjsw 0.002091, xtis 1 | xtis | none |
| all free parameters | 128 | 36654 | 327 | 93.601 | 0.20472 | 1359.4 | dlc -1.24e-08, dwc 5e-08, vth0 -0.8535, k1 1.179, k2 -0.288, lpe0 -3.285e-08, dvt0 0.1046, dvt1 0.2083, dvt2 -0.1796, dsub 0.7948, drout 0.6606, voff -0.3329, nfactor 2.009, cdsc 0, cdscb 1.452e-05, u0 0.001853, ub 1.284e-18, uc -7.155e-12, ud 0, a0 0, ags 7.654, b0 5e-07, b1 -5.363e-07, keta 0.07932, dwg 2e-08, dwb -2e-08, pclm 0.8508, pdiblc1 0, pdiblcb -0.222, pscbe1 5.435e+09, pscbe2 0.07973, rdsw 1142, prwb 1.198, rsh 469, kt1 -0.6273, kt2 -0.1065, ua1 -1.395e-09, ub1 2.376e-18, uc1 3.513e-13, cgso 0, voffcv -0.1054, noff 4, moin 5, cjs 0.0006147, mjs 0.3995, pbs 1.5, cjsws 1.619e-10, pbsws 1.5, njs 0.8, tpb -0.005, tcj -0.008212, tpbsw -0.004763, tcjsw 0.003969 | ngate, dwc, eta0, etab, cdsc, cit, ua, ud, vsat, a0, a2, b0, dwg, dwb, pdiblc1, pdiblc2, prwg, alpha0, alpha1, beta0, agidl, ute, at, cgso, cgsl, noff, moin, pbs, mjsws, pbsws, jss, njs, xtis, tpb | ngate, alpha0, alpha1, beta0, agidl, bgidl, cgidl, egidl |

### Chosen indices

The search starts at an objective of 0.204724 on its subset of the biases.

| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | refit iterations | kept | candidates left out as copies | seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | voff | length | 0.180467 | 0.181902 | 0.11702 | 11.15 | 148 | yes | 30 | 744.3 |
| 2 | voff | threshold | 0.112658 | 0.11296 | 0.105065 | 3.47 | 156 | yes | 30 | 837.2 |
| 3 | pclm | length | 0.102975 | 0.102935 | 0.0956472 | 2.03 | 88 | yes | 28 | 580.2 |
| 4 | kt2 | length | 0.0940521 | 0.0941069 | 0.0929823 | 1.61 | 46 | yes | 28 | 281.5 |
| 5 | etab | threshold | 0.0920908 | 0.0920617 | not run | 0.99 | - | no | 28 | 9.1 |

After the last refit on every bias (78 iterations, converged) the objective is 0.111994.

The gain is that of the index fitted alone, with every other value held. A step is kept when that gain is at least 1% of the objective, and the search stops at the first that is not or after 16 indices. A candidate whose three columns are zero, or lie within a relative residual of 1e-6 of the span of the chosen terms' and the earlier candidates' columns, is left out of its step.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | -0.0752468 | -0.00236806 | 0.00156324 | V |
| voff | length | 0.0170336 | 0.0155547 | 0.0361297 | V |
| voff | threshold | 0.0056512 | -0.0264719 | 0.00768603 | V |
| pclm | length | -21.4273 | 12.2272 | 5.16592 | - |
| kt2 | length | -0.0316702 | 0.0226953 | 0.0332321 | - |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| toxe | 4.32942e-09 | m |
| ngate | 0 | cm^-3 |
| lint | 2.77815e-08 | m |
| wint | 0 | m |
| dlc | -1.75138e-08 | m |
| dwc | 5e-08 | m |
| vth0 | -0.792849 | V |
| k1 | 0.90528 | V^0.5 |
| k2 | -0.17508 | - |
| k3 | 80 | - |
| k3b | 0 | 1/V |
| w0 | 2.5e-06 | m |
| lpe0 | -2.72105e-08 | m |
| dvt0 | 0.0513547 | - |
| dvt1 | 0.16539 | - |
| dvt2 | -0.300395 | 1/V |
| dsub | 0.711989 | - |
| drout | 0.660644 | - |
| eta0 | 0.489382 | - |
| etab | -0.0461856 | 1/V |
| voff | -0.351471 | V |
| nfactor | 1.66615 | - |
| cdsc | 0 | F/m^2 |
| cdscb | 1.61999e-05 | F/(V m^2) |
| cit | 0 | F/m^2 |
| u0 | 0.00222922 | m^2/(V s) |
| ua | -2e-09 | m/V |
| ub | 1.62165e-18 | (m/V)^2 |
| uc | -1.23136e-11 | m/V^2 |
| ud | 0 | m^-2 |
| vsat | 121965 | m/s |
| a0 | 1.35742 | - |
| ags | 10 | 1/V |
| a2 | 1 | - |
| b0 | 4.66788e-07 | m |
| b1 | -2.20637e-07 | m |
| keta | -0.00724468 | 1/V |
| dwg | 2e-08 | m/V |
| dwb | -2e-08 | m/V^0.5 |
| pclm | 7.93765 | - |
| pdiblc1 | 0 | - |
| pdiblc2 | 0 | - |
| pdiblcb | -0.222044 | 1/V |
| pscbe1 | 5.43548e+09 | V/m |
| pscbe2 | 0.0799082 | m/V |
| rdsw | 5537.7 | ohm um |
| prwg | 38.885 | 1/V |
| prwb | 0.0751203 | 1/V^0.5 |
| rsh | 619.841 | ohm/sq |
| alpha0 | 0 | A m/V |
| alpha1 | 0 | A/V |
| beta0 | 0 | V |
| agidl | 0 | 1/ohm |
| bgidl | 2.31045e+09 | V/m |
| cgidl | 13.2877 | V^3 |
| egidl | 0.456506 | V |
| kt1 | -0.62273 | V |
| kt2 | -0.112799 | - |
| ute | -0.5 | - |
| ua1 | -4.66981e-10 | m/V |
| ub1 | 9.53247e-19 | (m/V)^2 |
| uc1 | -2.09206e-11 | m/V^2 |
| at | 69062.4 | m/s |
| cgso | 0 | F/m |
| cgdo | 0 | F/m |
| cgsl | 0 | F/m |
| cgdl | 0 | F/m |
| cf | 9.97338e-11 | F/m |
| voffcv | -0.0901999 | V |
| noff | 4 | - |
| moin | 13.2955 | - |
| cjs | 0.000347453 | F/m^2 |
| mjs | 0.354097 | - |
| pbs | 1.5 | V |
| cjsws | 1.96589e-10 | F/m |
| mjsws | 0.519472 | - |
| pbsws | 0.678613 | V |
| cjswgs | 1.96589e-10 | F/m |
| mjswgs | 0.519472 | - |
| pbswgs | 0.678613 | V |
| jss | 0.0125737 | A/m^2 |
| jsws | 0 | A/m |
| njs | 1.77431 | - |
| xtis | 10 | - |
| tpb | -0.005 | V/K |
| tcj | -0.01 | 1/K |
| tpbsw | -0.00128302 | V/K |
| tcjsw | 0.00248411 | 1/K |
| tcjswg | 0.00248411 | 1/K |

toxe is held at the oxide stage's value, each follower at its leader's, and the dropped parameters at their start values.

### Time

| stage | seconds |
|---|---|
| read data | 0.5 |
| nominal stages | 1418.2 |
| greedy search | 2452.3 |
| last refit on every bias | 2057.0 |
| accuracy check | 0.3 |

