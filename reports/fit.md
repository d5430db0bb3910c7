# Model fit

This report was written by `luprox fit --device all --workers 8 --report reports/fit.md` at commit 3e7516b. The whole fit took 567 s on 8 workers.

Each device's model is BSIM4 v4.5 whose free parameters follow equation 6 of "TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2). The nominal values come from a staged fit that starts at the BSIM4 defaults, and the indices from the greedy search of equations 13 to 15. The objective is equation 8: the sum over quantities of the mean squared relative error over training points and bias points, plus the bound penalty and the ridge. Every quantity is compared at the device terminals, with the inner nodes behind the outer diffusion resistors solved, and the admittances at the decks' 1 MHz.

## sky130_fd_pr__nfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 2.834 | 9.788 | 64804 | 92 | 17201 | 37 |
| gm | 3.427 | 5.072 | 61758 | 3138 | 16249 | 989 |
| gds | 3.924 | 6.373 | 64896 | 0 | 17238 | 0 |
| cg | 0.953 | 1.195 | 4992 | 0 | 1326 | 0 |
| cd | 1.564 | 1.997 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 0 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 1.589 | 4.884 | 128 |
| unseen | 2.042 | 4.240 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 4.674 (-1.51) | 2.748 (-0.07) | 3.158 (-0.24) | 1.924 (+0.01) |
| gm | 6.418 (+0.49) | 3.679 (+0.58) | 3.193 (-0.31) | 2.413 (-0.07) |
| gds | 2.637 (-0.46) | 3.672 (+0.17) | 3.984 (+0.90) | 4.269 (+0.09) |
| cg | 1.274 (-1.15) | 0.729 (-0.03) | 1.100 (+0.76) | 0.851 (+0.48) |
| cd | 1.486 (+0.57) | none | none | 1.638 (-0.67) |

### Stages of the nominal fit

rsh and rdsw start from the linear-region resistance (Vgs 1.8 V, Vds 0.05 V) as a line in length over 52 points within 30 C of 25 C: 387.7 ohm at L = 0, half of it on the two outer resistors (rsh 96.9 ohm a square) and half on rdsw (126.0 ohm um). The vth0 term on the threshold deviation starts at the shift that defines the deviation (a1 = +0.076 V).

Each stage frees its own parameters, which join the free list there, and the objective before and after gives the residual they removed on the stage's data. The last column names the stage's parameters that ended at a bound of the fit.

| stage | points | rows | iterations | objective before | after | seconds | parameters moved | at a bound |
|---|---|---|---|---|---|---|---|---|
| threshold and mobility | 8 | 112 | 5 | 0.92321 | 0.011875 | 0.0 | vth0 0.4425, u0 0.03401 | none |
| mobility degradation | 8 | 112 | 5 | 0.011875 | 0.0017064 | 0.0 | vth0 0.4506, u0 0.01456, ua -1.343e-09, ub 1.32e-18 | none |
| body effect | 8 | 304 | 7 | 0.090801 | 0.0034091 | 0.1 | k1 0.5406, k2 -0.0656, uc 6.472e-11 | none |
| subthreshold | 8 | 406 | 11 | 5.2547 | 0.013438 | 0.1 | voff -0.1511, nfactor 3.343, minv 0.02417 | none |
| series resistance | 8 | 1371 | 41 | 0.026075 | 0.023955 | 1.0 | rdsw 131, prwg 5.478, prwb -0.219, rsh 113.7 | none |
| short channel and DIBL | 8 | 2910 | 60 | 1.6249 | 0.046893 | 3.0 | dvt0 6.429, dvt1 0.7269, dsub 0.01541, eta0 0.0001544, etab -5.658e-05, cdscd 0.02272 | none |
| saturation | 8 | 7470 | 52 | 0.30361 | 0.087245 | 5.0 | vsat 3.256e+04, a0 2.772, ags 10, keta -0.09677 | ags |
| output resistance | 8 | 7950 | 58 | 0.085615 | 0.070824 | 6.0 | pclm 0.9721, pdiblc1 0, pdiblc2 0.02032, pdiblcb 0.01147, drout 1.301, pscbe1 4.164e+08, pscbe2 3.968e-06 | pdiblc1 |
| temperature | 8 | 11897 | 38 | 0.68701 | 0.046169 | 4.3 | kt1 -0.2723, kt2 -0.02604, ute -2.541, ua1 -1.19e-09, ub1 -1.505e-19, uc1 -2.644e-10, at 1.653e+04 | none |
| charges | 8 | 12486 | 54 | 0.82042 | 0.54739 | 11.4 | cgso 1.174e-09, cf 0, dlc 5.691e-08, voffcv 0.03191, noff 3.05, acde 0.06886, moin 1 | cgdo, cf, moin |
| junctions | 8 | 12486 | 52 | 0.54739 | 0.11177 | 20.4 | cjs 0.001775, mjs 0.4902, pbs 1.466, cjsws 2.296e-10, mjsws 0.99, pbsws 1.753, cjswgs 6.503e-11, mjswgs 0, pbswgs 2.488, jss 0.002052, jsws 2.991e-10 | mjsws, mjswgs |
| all free parameters | 128 | 36638 | 16 | 1.2297 | 0.018776 | 54.9 | dlc 3.403e-08, vth0 0.4328, k1 0.6704, k2 -0.1064, dvt0 4.263, dvt1 0.5397, dsub 0.01663, drout 3.188e-05, eta0 0.0001113, etab -0.0001251, voff -0.1653, nfactor 3.387, cdscd 0.007712, minv 0.0245, u0 0.01484, ua -1.378e-09, ub 1.266e-18, uc 4.032e-11, vsat 6.884e+04, a0 0.5119, ags -1, keta -0.06527, pclm 0.2747, pdiblc2 0.03299, pdiblcb 0.1718, pscbe1 2.666e+08, pscbe2 0, rdsw 47.6, prwg 0.09281, prwb -1.605, rsh 127.5, kt1 -0.2588, kt2 -0.02947, ute -1.191, ua1 3.538e-10, ub1 -6.367e-20, uc1 2.394e-11, at 1.134e+04, cgso 6.411e-10, voffcv -0.1702, noff 3.58, acde 10, moin 6.71, cjs 0.0004624, mjs 0.99, pbs 1.118, cjsws 1.05e-11, pbsws 0.3669, cjswgs 8.328e-10, mjswgs 0.1543, pbswgs 0.1749, jss 0.000195, jsws 1.455e-11 | ags, pdiblc1, pscbe2, cgdo, cf, acde, mjs, mjsws |

In the last stage drout, mjsws, pbswgs had no effect on the data at the model and left the free list.

### Chosen indices

The search starts at an objective of 0.018776 on its subset of the biases.

| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | kept | seconds |
|---|---|---|---|---|---|---|---|---|
| 1 | pdiblc2 | length | 0.0163548 | 0.0163692 | 0.0112248 | 12.82 | yes | 12.7 |
| 2 | pdiblcb | length | 0.0108324 | 0.0108354 | 0.0101796 | 3.47 | yes | 13.6 |
| 3 | dlc | length | 0.00979917 | 0.00979534 | 0.00953091 | 3.77 | yes | 14.4 |
| 4 | cdscd | length | 0.00922829 | 0.00922782 | 0.00845794 | 3.18 | yes | 15.1 |
| 5 | minv | length | 0.00810381 | 0.00807648 | 0.00698445 | 4.51 | yes | 14.3 |
| 6 | jsws | length | 0.00683899 | 0.0068472 | 0.00673679 | 1.97 | yes | 13.4 |
| 7 | eta0 | length | 0.00661693 | 0.00661468 | 0.00480991 | 1.81 | yes | 12.9 |
| 8 | a0 | length | 0.00471862 | 0.00472192 | 0.00446186 | 1.83 | yes | 11.7 |
| 9 | dsub | length | 0.00441013 | 0.00440668 | 0.00422733 | 1.24 | yes | 13.0 |
| 10 | kt1 | length | 0.00417989 | 0.00416915 | 0.00411104 | 1.38 | yes | 13.7 |
| 11 | nfactor | length | 0.00407872 | 0.00407219 | 0.0039279 | 0.94 | no | 12.6 |

After the last refit on every bias the objective is 0.00386566.

The gain is that of the index fitted alone, with every other value held. A step is kept when that gain is at least 1% of the objective, and the search stops at the first that is not or after 16 indices.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | 0.0758716 | -0.000308759 | 0.000197645 | V |
| pdiblc2 | length | -0.0139585 | 0.00366235 | -0.00643332 | - |
| pdiblcb | length | 0.140255 | -0.102922 | 0.166204 | 1/V |
| dlc | length | 3.47991e-09 | 2.84463e-10 | 1.00111e-10 | m |
| cdscd | length | 0.0002764 | 0.000745827 | 0.000804742 | F/(V m^2) |
| minv | length | -0.00180266 | 0.193079 | -0.115004 | - |
| jsws | length | -2.91979e-11 | 6.95962e-12 | 4.37191e-11 | A/m |
| eta0 | length | 5.56783e-05 | -4.95114e-06 | 7.13574e-05 | - |
| a0 | length | -0.30593 | 0.157288 | -0.243411 | - |
| dsub | length | -0.000493886 | 0.00114107 | -0.000845738 | - |
| kt1 | length | -0.00365232 | 0.003884 | 0.00121808 | V |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| dlc | 3.41796e-08 | m |
| vth0 | 0.432461 | V |
| k1 | 0.669739 | V^0.5 |
| k2 | -0.105663 | - |
| dvt0 | 4.18837 | - |
| dvt1 | 0.539148 | - |
| dsub | 0.0169832 | - |
| drout | 5.71413e-05 | - |
| eta0 | 0.00014751 | - |
| etab | -8.88132e-05 | 1/V |
| voff | -0.166369 | V |
| nfactor | 3.30269 | - |
| cdscd | 0.00833531 | F/(V m^2) |
| minv | -0.0105243 | - |
| u0 | 0.0145849 | m^2/(V s) |
| ua | -1.39013e-09 | m/V |
| ub | 1.20062e-18 | (m/V)^2 |
| uc | 2.89968e-11 | m/V^2 |
| vsat | 64647.1 | m/s |
| a0 | 0.629845 | - |
| ags | 0.072976 | 1/V |
| keta | -0.0650356 | 1/V |
| pclm | 0.270631 | - |
| pdiblc1 | 0 | - |
| pdiblc2 | 0.0305913 | - |
| pdiblcb | 0.0110009 | 1/V |
| pscbe1 | 2.66573e+08 | V/m |
| pscbe2 | 0 | m/V |
| rdsw | 55.386 | ohm um |
| prwg | 0 | 1/V |
| prwb | -0.55583 | 1/V^0.5 |
| rsh | 138.79 | ohm/sq |
| kt1 | -0.259497 | V |
| kt2 | -0.0315828 | - |
| ute | -1.17658 | - |
| ua1 | 3.041e-10 | m/V |
| ub1 | 5.86836e-20 | (m/V)^2 |
| uc1 | 5.96361e-11 | m/V^2 |
| at | 10405.7 | m/s |
| cgso | 5.63699e-10 | F/m |
| cgdo | 0 | F/m |
| cf | 0 | F/m |
| voffcv | -0.163474 | V |
| noff | 3.42917 | - |
| acde | 10 | m/V |
| moin | 10.7149 | - |
| cjs | 0.000484127 | F/m^2 |
| mjs | 0.99 | - |
| pbs | 1.58166 | V |
| cjsws | 1.20251e-11 | F/m |
| mjsws | 0.99 | - |
| pbsws | 1.62859 | V |
| cjswgs | 7.95747e-10 | F/m |
| mjswgs | 0.185196 | - |
| pbswgs | 0.354143 | V |
| jss | 0.000200114 | A/m^2 |
| jsws | 1.53427e-11 | A/m |

### Time

| stage | seconds |
|---|---|
| read data | 0.8 |
| nominal stages | 106.3 |
| greedy search | 147.5 |
| last refit on every bias | 45.9 |
| accuracy check | 0.2 |

## sky130_fd_pr__pfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 13.135 | 17.506 | 64836 | 60 | 17212 | 26 |
| gm | 23.074 | 22.409 | 62075 | 2821 | 16222 | 1016 |
| gds | 22.980 | 26.609 | 64896 | 0 | 17238 | 0 |
| cg | 3.726 | 4.552 | 4992 | 0 | 1326 | 0 |
| cd | 5.659 | 6.916 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 0 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 8.299 | 24.125 | 128 |
| unseen | 17.480 | 41.248 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 19.424 (-10.07) | 18.640 (-6.36) | 13.801 (+1.77) | 7.698 (-1.96) |
| gm | 56.261 (-23.56) | 23.495 (-6.28) | 14.133 (+1.77) | 8.138 (-2.36) |
| gds | 34.271 (-21.18) | 28.335 (-12.72) | 25.348 (-0.64) | 15.236 (-1.45) |
| cg | 3.950 (-0.32) | 3.132 (-0.10) | 3.198 (-0.31) | 3.950 (+1.57) |
| cd | 3.176 (+1.14) | none | none | 7.345 (-1.55) |

### Stages of the nominal fit

rsh and rdsw start from the linear-region resistance (Vgs 1.8 V, Vds 0.05 V) as a line in length over 52 points within 30 C of 25 C: 664.3 ohm at L = 0, half of it on the two outer resistors (rsh 166.1 ohm a square) and half on rdsw (332.1 ohm um). The vth0 term on the threshold deviation starts at the shift that defines the deviation (a1 = -0.082 V).

Each stage frees its own parameters, which join the free list there, and the objective before and after gives the residual they removed on the stage's data. The last column names the stage's parameters that ended at a bound of the fit.

| stage | points | rows | iterations | objective before | after | seconds | parameters moved | at a bound |
|---|---|---|---|---|---|---|---|---|
| threshold and mobility | 8 | 112 | 10 | 2.4757 | 0.032768 | 0.1 | vth0 -0.5526, u0 0.008242 | none |
| mobility degradation | 8 | 112 | 8 | 0.032768 | 0.022309 | 0.0 | vth0 -0.519, u0 0.001547, ua -1.767e-09, ub 1.2e-18 | none |
| body effect | 8 | 288 | 5 | 0.099727 | 0.020884 | 0.1 | k1 0.5439, k2 -0.05907, uc 2.969e-11 | none |
| subthreshold | 8 | 450 | 11 | 23.349 | 0.18371 | 0.1 | voff -0.3951, nfactor 2.715, minv 0.02018 | none |
| series resistance | 8 | 1386 | 26 | 1.9153 | 1.9062 | 0.7 | rdsw 0, prwg 0.4539, prwb 0.08287, rsh 261 | rdsw |
| short channel and DIBL | 8 | 3939 | 60 | 2.9406 | 0.44784 | 3.3 | dvt0 55.33, dvt1 1.162, dsub 0.7206, eta0 5, etab 0.08758, cdscd 0.03857 | eta0 |
| saturation | 8 | 8259 | 13 | 0.38237 | 0.26792 | 1.0 | vsat 8.533e+04, a0 4.925, ags 5.324, keta -0.01985 | none |
| output resistance | 8 | 8499 | 60 | 0.26941 | 0.25174 | 7.3 | pclm 2.223, pdiblc1 0.592, pdiblc2 0, pdiblcb 0.04694, drout 0.5385, pscbe1 1.652e+08, pscbe2 1.84e-08 | pdiblc2 |
| temperature | 8 | 11952 | 37 | 41.136 | 0.28936 | 5.4 | kt1 -0.7336, kt2 -0.1221, ute -1.861, ua1 5.622e-10, ub1 -1.074e-18, uc1 -5.241e-11, at 1.416e+05 | none |
| charges | 8 | 12551 | 60 | 2.274 | 1.7631 | 11.1 | cgso 1.082e-09, cf 0, dlc 5.974e-08, voffcv 0.05032, noff 2.656, acde 0.0787, moin 1 | cgdo, cf, moin |
| junctions | 8 | 12551 | 60 | 1.7631 | 0.40774 | 19.1 | cjs 0, mjs 0.1042, pbs 2.481, cjsws 3.454e-10, mjsws 0.3547, pbsws 0.5107, cjswgs 2.718e-10, mjswgs 0.99, pbswgs 0.9322, jss 0.006862, jsws 1.241e-09 | cjs, mjswgs |
| all free parameters | 128 | 36654 | 16 | 33.417 | 0.37053 | 68.3 | dlc 2.575e-08, vth0 -0.546, k1 0.5518, k2 -0.005567, dvt0 49.92, dvt1 0.8503, dsub 0.7287, drout 0.7757, etab 4.636, voff -0.3792, nfactor 0.866, cdscd 0.02754, minv -0.1267, u0 0.001341, ua -1.747e-09, ub 9.878e-19, uc 3.964e-11, vsat 2.07e+05, a0 0.5565, ags -1, keta 0.1247, pclm 2.537, pdiblc1 4.633, pdiblcb -0.7957, pscbe1 1.302e+09, pscbe2 3.02e-07, rdsw 451, prwg 0.4649, prwb 3.427, rsh 668.2, kt1 -0.578, kt2 -0.07202, ute -0.208, ua1 -5.369e-10, ub1 7.245e-19, uc1 -1.022e-11, at 3.919e+05, cgso 4.183e-10, voffcv -0.09163, noff 6.495, acde 10, moin 2.85, cjs 0.0001512, mjs 0.99, pbs 0.8682, cjsws 3.309e-10, mjsws 0.1069, pbsws 0.1161, cjswgs 2.182e-10, pbswgs 0.8621, jss 0.0001931, jsws 1.709e-11 | eta0, ags, pdiblc2, cgdo, cf, acde, mjs, mjswgs |

In the last stage prwg, prwb, mjs, pbs, mjswgs had no effect on the data at the model and left the free list.

### Chosen indices

The search starts at an objective of 0.370534 on its subset of the biases.

| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | kept | seconds |
|---|---|---|---|---|---|---|---|---|
| 1 | drout | length | 0.291413 | 0.291063 | 0.244459 | 21.45 | yes | 14.2 |
| 2 | voff | length | 0.223738 | 0.22111 | 0.157496 | 9.55 | yes | 13.6 |
| 3 | dsub | length | 0.151452 | 0.151526 | 0.142197 | 3.79 | yes | 12.1 |
| 4 | voff | threshold | 0.139227 | 0.139256 | 0.133674 | 2.07 | yes | 11.9 |
| 5 | etab | length | 0.131892 | 0.1319 | 0.129853 | 1.33 | yes | 12.6 |
| 6 | cgso | length | 0.128154 | 0.128151 | 0.12763 | 1.31 | yes | 12.1 |
| 7 | a0 | length | 0.125927 | 0.125857 | 0.117616 | 1.39 | yes | 13.0 |
| 8 | kt2 | length | 0.116893 | 0.116885 | 0.113582 | 0.62 | no | 12.8 |

After the last refit on every bias the objective is 0.128064.

The gain is that of the index fitted alone, with every other value held. A step is kept when that gain is at least 1% of the objective, and the search stops at the first that is not or after 16 indices.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | -0.0819604 | 0.00304283 | 0.00019407 | V |
| drout | length | 0.102131 | 0.360097 | 0.285743 | - |
| voff | length | 0.0495338 | 0.0213871 | -0.00246362 | V |
| dsub | length | 0.0499361 | -0.00159168 | 0.0218225 | - |
| voff | threshold | -0.00585988 | 0.0019019 | -0.00343993 | V |
| etab | length | 0.802564 | 0.959462 | 0.19644 | 1/V |
| cgso | length | -1.03535e-10 | -2.19524e-11 | -3.05794e-12 | F/m |
| a0 | length | 3.35086 | 0.950589 | -0.402227 | - |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| dlc | 2.55478e-08 | m |
| vth0 | -0.528056 | V |
| k1 | 0.548232 | V^0.5 |
| k2 | -0.00187052 | - |
| dvt0 | 41.3678 | - |
| dvt1 | 0.860899 | - |
| dsub | 0.729687 | - |
| drout | 0.806448 | - |
| eta0 | 3.76079 | - |
| etab | 3.04176 | 1/V |
| voff | -0.40414 | V |
| nfactor | 1.4623 | - |
| cdscd | 0.0219916 | F/(V m^2) |
| minv | -0.0840946 | - |
| u0 | 0.00139935 | m^2/(V s) |
| ua | -1.73121e-09 | m/V |
| ub | 1.01707e-18 | (m/V)^2 |
| uc | 5.70406e-11 | m/V^2 |
| vsat | 43987.9 | m/s |
| a0 | 0.360964 | - |
| ags | 4.22663 | 1/V |
| keta | 0.0397793 | 1/V |
| pclm | 1.98803 | - |
| pdiblc1 | 3.79621 | - |
| pdiblc2 | 0.00754435 | - |
| pdiblcb | -0.799685 | 1/V |
| pscbe1 | 1.30186e+09 | V/m |
| pscbe2 | 0 | m/V |
| rdsw | 347.7 | ohm um |
| prwg | 2.00627 | 1/V |
| prwb | 2.98068 | 1/V^0.5 |
| rsh | 677.083 | ohm/sq |
| kt1 | -0.615486 | V |
| kt2 | -0.0952649 | - |
| ute | -0.251566 | - |
| ua1 | -4.27331e-10 | m/V |
| ub1 | 6.63422e-19 | (m/V)^2 |
| uc1 | -3.46749e-11 | m/V^2 |
| at | -9601.89 | m/s |
| cgso | 3.58699e-10 | F/m |
| cgdo | 0 | F/m |
| cf | 0 | F/m |
| voffcv | -0.0966291 | V |
| noff | 7.06288 | - |
| acde | 10 | m/V |
| moin | 2.04925 | - |
| cjs | 0.000140499 | F/m^2 |
| mjs | 0.99 | - |
| pbs | 1.08823 | V |
| cjsws | 3.0168e-10 | F/m |
| mjsws | 0.15343 | - |
| pbsws | 0.191123 | V |
| cjswgs | 2.14953e-10 | F/m |
| mjswgs | 0.99 | - |
| pbswgs | 1.04659 | V |
| jss | 0.000176997 | A/m^2 |
| jsws | 1.41324e-11 | A/m |

### Time

| stage | seconds |
|---|---|
| read data | 0.5 |
| nominal stages | 116.5 |
| greedy search | 102.3 |
| last refit on every bias | 46.6 |
| accuracy check | 0.2 |

