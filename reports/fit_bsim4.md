# Model fit

This report was written by `luprox fit --device all --workers 6 --model bsim4 --report build/reports/fit_bsim4.md` at commit d5c6459. The whole fit took 1886 s on 6 workers.

Each device's model is BSIM4 v4.5 whose free parameters follow equation 6 of "TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2). The nominal values come from a staged fit that starts at the BSIM4 defaults, and the indices from the greedy search of equations 13 to 15. The objective is equation 8: the sum over quantities of the mean squared relative error over training points and bias points, plus the bound penalty and the ridge. Every quantity is compared at the device terminals, with the inner nodes behind the outer diffusion resistors solved, and the admittances at the decks' 1 MHz.

## sky130_fd_pr__nfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 3.274 | 5.506 | 64804 | 92 | 17201 | 37 |
| gm | 3.817 | 5.391 | 61758 | 3138 | 16249 | 989 |
| gds | 4.285 | 6.317 | 64896 | 0 | 17238 | 0 |
| cg | 2.909 | 2.375 | 4992 | 0 | 1326 | 0 |
| cd | 2.143 | 2.623 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 0 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 1.911 | 4.751 | 128 |
| unseen | 2.520 | 5.922 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 5.487 (-1.66) | 3.275 (-0.20) | 3.809 (-0.82) | 2.036 (-0.25) |
| gm | 7.088 (+0.75) | 4.240 (+0.27) | 3.784 (-1.00) | 2.564 (-0.46) |
| gds | 2.890 (-0.00) | 4.037 (+0.15) | 4.633 (+0.31) | 4.575 (+0.00) |
| cg | 2.984 (+2.90) | 3.515 (+3.45) | 3.109 (+2.93) | 2.623 (+2.46) |
| cd | 2.171 (-0.09) | none | none | 2.114 (-1.28) |

### Stages of the nominal fit

rsh and rdsw start from the linear-region resistance (Vgs 1.8 V, Vds 0.05 V) as a line in length over 52 points within 30 C of 25 C: 387.7 ohm at L = 0, half of it on the two outer resistors (rsh 96.9 ohm a square) and half on rdsw (126.0 ohm um). The vth0 term on the threshold deviation starts at the shift that defines the deviation (a1 = +0.076 V).

| stage | points | rows | iterations | objective before | after | seconds | parameters moved |
|---|---|---|---|---|---|---|---|
| threshold and mobility | 8 | 112 | 5 | 0.92321 | 0.011875 | 0.0 | vth0 0.4425, u0 0.03401 |
| mobility degradation | 8 | 112 | 5 | 0.011875 | 0.0017064 | 0.0 | vth0 0.4506, u0 0.01456, ua -1.343e-09, ub 1.32e-18 |
| body effect | 8 | 336 | 6 | 0.1995 | 0.015521 | 0.1 | k1 0.5653, k2 -0.09741, uc 2.919e-11 |
| subthreshold | 8 | 496 | 18 | 7.8532 | 0.11042 | 0.3 | voff -0.1366, nfactor 3.634, minv 0.304 |
| series resistance | 8 | 1624 | 51 | 0.084783 | 0.082385 | 1.9 | rdsw 0, prwg 0, prwb -0.3808, rsh 121.2 |
| short channel and DIBL | 8 | 4374 | 60 | 1.3857 | 0.081803 | 5.5 | dvt0 0.1788, dvt1 0.2293, dsub 0.05911, eta0 0.004004, etab -0.0004795, cdscd 0.0002764 |
| saturation | 8 | 9414 | 40 | 0.42121 | 0.12626 | 10.5 | vsat 2.965e+04, a0 3.112, ags 10, keta -0.0004421 |
| output resistance | 8 | 10134 | 60 | 0.12427 | 0.10657 | 13.8 | pclm 0.9731, pdiblc1 0, pdiblc2 0.01894, pdiblcb -0.03371, drout 0.5777, pscbe1 4e+08, pscbe2 0 |
| temperature | 8 | 11897 | 23 | 0.58202 | 0.09813 | 7.0 | kt1 -0.2515, kt2 -0.01324, ute -2.836, ua1 -2.587e-09, ub1 9.382e-19, uc1 -3.573e-10, at 1.64e+04 |
| charges | 8 | 12486 | 54 | 0.86508 | 0.60076 | 22.0 | cgso 1.165e-09, cf 0, dlc 5.623e-08, voffcv 0.03337, noff 3.012, acde 0.06635, moin 1 |
| junctions | 8 | 12486 | 60 | 0.60076 | 0.16686 | 40.3 | cjs 0.0007476, mjs 0, pbs 0.1, cjsws 3.6e-10, mjsws 0.99, pbsws 1.675, cjswgs 1.211e-10, mjswgs 0.3881, pbswgs 1.213, jss 0.004627, jsws 6.937e-10 |
| all free parameters | 128 | 36638 | 16 | 6.5134 | 0.017651 | 111.9 | dlc 3.343e-08, vth0 0.4367, k1 0.7204, k2 -0.1236, dvt0 0.8733, dvt1 0.2578, dsub 0.1172, drout 1.998e-07, eta0 0.005063, etab -0.00983, voff -0.1672, nfactor 3.294, cdscd 0.00109, minv -0.01011, u0 0.01428, ua -1.516e-09, ub 1.387e-18, uc 3.918e-11, vsat 6.353e+04, a0 0.5528, ags 0.1845, keta -0.0894, pclm 0.3147, pdiblc1 9.107e-17, pdiblc2 0.03109, pdiblcb 0.3936, rdsw 65.95, prwg 0.5738, prwb -1.404, rsh 134.3, kt1 -0.256, kt2 -0.02645, ute -0.851, ua1 7.727e-10, ub1 -2.191e-19, uc1 2.122e-11, at 1.395e+04, cgso 5.832e-10, cgdo 2.312e-12, voffcv -0.1817, noff 3.692, acde 10, moin 4.413, cjs 0.001332, mjs 0.02732, pbs 0.1004, cjsws 2.469e-10, pbsws 1.109, cjswgs 8.838e-11, mjswgs 0.07792, pbswgs 0.1611, jss 0.0001955, jsws 1.464e-11 |

### Chosen indices

The search starts at an objective of 0.0176508 on its subset of the biases.

| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | kept | seconds |
|---|---|---|---|---|---|---|---|---|
| 1 | pclm | length | 0.0163681 | 0.0163614 | 0.0146086 | 7.31 | yes | 31.6 |
| 2 | eta0 | length | 0.0129519 | 0.0129919 | 0.0109692 | 11.07 | yes | 36.4 |
| 3 | a0 | length | 0.00996584 | 0.00997564 | 0.00925077 | 9.06 | yes | 35.0 |
| 4 | pdiblc2 | threshold | 0.00820681 | 0.0081966 | 0.00800749 | 11.40 | yes | 30.7 |
| 5 | dlc | length | 0.00755121 | 0.00753819 | 0.00741581 | 5.86 | yes | 33.2 |
| 6 | minv | length | 0.00705622 | 0.00703664 | 0.00697305 | 5.11 | yes | 38.7 |
| 7 | pdiblcb | length | 0.00668383 | 0.00667834 | 0.00648658 | 4.23 | yes | 48.5 |
| 8 | cf | threshold | 0.00626146 | 0.00646583 | 0.0057763 | 0.32 | no | 36.7 |

After the last refit on every bias the objective is 0.005702.

The gain is that of the index fitted alone, with every other value held. A step is kept when that gain is at least 1% of the objective, and the search stops at the first that is not or after 16 indices.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | 0.0764922 | -0.000527398 | 0.000229187 | V |
| pclm | length | -0.0545914 | 0.120075 | -0.0863233 | - |
| eta0 | length | 0.0080973 | -0.00552611 | 0.00325533 | - |
| a0 | length | -0.807741 | 0.307403 | -0.0673976 | - |
| pdiblc2 | threshold | -0.000664014 | -0.00281987 | 0.00204106 | - |
| dlc | length | 3.08041e-09 | 1.75079e-09 | 4.31511e-10 | m |
| minv | length | -0.0147181 | 0.14236 | -0.0376858 | - |
| pdiblcb | length | 0.0941206 | -0.0396064 | 0.0293892 | 1/V |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| dlc | 3.37153e-08 | m |
| vth0 | 0.441381 | V |
| k1 | 0.712453 | V^0.5 |
| k2 | -0.116814 | - |
| dvt0 | 1.04626 | - |
| dvt1 | 0.271522 | - |
| dsub | 0.192261 | - |
| drout | 8.21226e-07 | - |
| eta0 | 0.0193422 | - |
| etab | -0.0157836 | 1/V |
| voff | -0.16855 | V |
| nfactor | 3.22232 | - |
| cdscd | 0.00137445 | F/(V m^2) |
| minv | -0.00887195 | - |
| u0 | 0.0123351 | m^2/(V s) |
| ua | -1.56999e-09 | m/V |
| ub | 1.18334e-18 | (m/V)^2 |
| uc | 5.28701e-12 | m/V^2 |
| vsat | 61371.1 | m/s |
| a0 | 0.612179 | - |
| ags | 1.81235 | 1/V |
| keta | -0.0794115 | 1/V |
| pclm | 0.29668 | - |
| pdiblc1 | 9.59077e-13 | - |
| pdiblc2 | 0.00129651 | - |
| pdiblcb | 0.0778771 | 1/V |
| pscbe1 | 4.00003e+08 | V/m |
| pscbe2 | 0 | m/V |
| rdsw | 183.08 | ohm um |
| prwg | 0.22101 | 1/V |
| prwb | -0.508081 | 1/V^0.5 |
| rsh | 134.287 | ohm/sq |
| kt1 | -0.258276 | V |
| kt2 | -0.0311407 | - |
| ute | -0.844271 | - |
| ua1 | 5.18081e-10 | m/V |
| ub1 | 6.06595e-20 | (m/V)^2 |
| uc1 | 7.40569e-11 | m/V^2 |
| at | 14643.2 | m/s |
| cgso | 5.91579e-10 | F/m |
| cgdo | 0 | F/m |
| cf | 0 | F/m |
| voffcv | -0.168353 | V |
| noff | 3.49476 | - |
| acde | 10 | m/V |
| moin | 8.24532 | - |
| cjs | 0.00116695 | F/m^2 |
| mjs | 0 | - |
| pbs | 0.1 | V |
| cjsws | 3.12576e-10 | F/m |
| mjsws | 0.99 | - |
| pbsws | 1.32915 | V |
| cjswgs | 3.63044e-11 | F/m |
| mjswgs | 0 | - |
| pbswgs | 0.1 | V |
| jss | 0.000195081 | A/m^2 |
| jsws | 1.45713e-11 | A/m |

### Time

| stage | seconds |
|---|---|
| read data | 0.8 |
| nominal stages | 213.4 |
| greedy search | 290.9 |
| last refit on every bias | 143.1 |
| accuracy check | 0.3 |

## sky130_fd_pr__pfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 30.962 | 39.477 | 64836 | 60 | 17205 | 26 |
| gm | 37.304 | 46.031 | 62075 | 2821 | 16215 | 1016 |
| gds | 48.332 | 50.797 | 64896 | 0 | 17231 | 0 |
| cg | 22.110 | 27.061 | 4992 | 0 | 1323 | 0 |
| cd | 16.730 | 17.118 | 3328 | 0 | 877 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 11 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 21.231 | 39.079 | 128 |
| unseen | 26.059 | 44.478 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 37.458 (-20.90) | 39.470 (-26.43) | 34.237 (-20.30) | 24.499 (-18.00) |
| gm | 70.425 (-53.91) | 45.716 (-30.29) | 34.797 (-20.43) | 22.243 (-15.28) |
| gds | 52.995 (-36.33) | 56.406 (-44.87) | 54.306 (-43.09) | 42.240 (-30.59) |
| cg | 34.196 (+25.99) | 25.580 (+11.86) | 19.802 (-8.33) | 16.578 (+10.22) |
| cd | 22.108 (+10.00) | none | none | 8.428 (+1.00) |

### Stages of the nominal fit

rsh and rdsw start from the linear-region resistance (Vgs 1.8 V, Vds 0.05 V) as a line in length over 52 points within 30 C of 25 C: 664.3 ohm at L = 0, half of it on the two outer resistors (rsh 166.1 ohm a square) and half on rdsw (332.1 ohm um). The vth0 term on the threshold deviation starts at the shift that defines the deviation (a1 = -0.075 V).

| stage | points | rows | iterations | objective before | after | seconds | parameters moved |
|---|---|---|---|---|---|---|---|
| threshold and mobility | 8 | 112 | 10 | 2.4757 | 0.032768 | 0.1 | vth0 -0.5526, u0 0.008242 |
| mobility degradation | 8 | 112 | 8 | 0.032768 | 0.022309 | 0.1 | vth0 -0.519, u0 0.001547, ua -1.767e-09, ub 1.2e-18 |
| body effect | 8 | 336 | 12 | 0.29422 | 0.092061 | 0.2 | k1 0.5741, k2 -0.1035, uc 1.091e-12 |
| subthreshold | 8 | 562 | 12 | 28.663 | 0.41864 | 0.3 | voff -0.31, nfactor 5.359, minv 0.3454 |
| series resistance | 8 | 1709 | 2 | 13.289 | 13.256 | 0.4 | rdsw 0, prwg 0, prwb 0.01221, rsh 442.7 |
| short channel and DIBL | 8 | 5211 | 31 | 3.6729 | 1.6477 | 3.1 | dvt0 0.1042, dvt1 0.1779, dsub 10, eta0 5, etab -5, cdscd 0.002239 |
| saturation | 8 | 10251 | 40 | 9.4571 | 1.367 | 10.9 | vsat 2.599e+04, a0 7.867, ags 10, keta 0.483 |
| output resistance | 8 | 10251 | 48 | 1.367 | 1.1801 | 11.5 | pclm 50, pdiblc1 1.097, pdiblc2 0, pdiblcb 5, drout 0.609, pscbe1 2.711e+08, pscbe2 6.231e-06 |
| temperature | 8 | 11952 | 15 | 17.803 | 0.92105 | 3.1 | kt1 -0.7529, kt2 -0.1065, ute 0.828, ua1 2.763e-09, ub1 -2.382e-18, uc1 -8.18e-10, at 4.681e+04 |
| charges | 8 | 12551 | 53 | 3.1525 | 2.6245 | 17.7 | cgso 1.098e-09, cf 0, dlc 5.992e-08, voffcv 0.06971, noff 2.417, acde 0.06915, moin 1 |
| junctions | 8 | 12551 | 44 | 2.6245 | 1.2792 | 22.9 | cjs 0, mjs 0, pbs 0.1, cjsws 3.561e-10, mjsws 0.4942, pbsws 0.7756, cjswgs 2.549e-10, mjswgs 0.7699, pbswgs 0.684, jss 0.04751, jsws 8.701e-09 |
| all free parameters | 128 | 36654 | 16 | 420.71 | 0.66526 | 222.2 | dlc 3.136e-08, vth0 -0.6123, k1 0.7909, k2 -0.004073, dvt0 1.475, dvt1 0.1549, drout 0, etab -5, voff -0.3891, nfactor 0.3889, cdscd 0.0006157, minv -0.168, u0 0.001425, ua -1.587e-09, ub 7.715e-19, uc 4.208e-11, vsat 9734, a0 3.789, ags 9.148, keta 0.04335, pclm 4.2, pdiblc1 0, pscbe1 2.489e+08, pscbe2 0, rdsw 1.476e+04, prwg 50, prwb -10, rsh 1024, kt1 -0.581, kt2 -0.07641, ute -0.06606, ua1 -6.118e-10, ub1 7.94e-19, uc1 -2.437e-11, at 8399, cgso 7.616e-10, voffcv 0.09045, noff 1.685, acde 9.884, moin 5.588, cjs 0.0005269, pbs 0.1, cjsws 5.993e-10, mjsws 0.99, pbsws 0.5582, cjswgs 1.307e-11, mjswgs 0.99, pbswgs 0.1, jss 0.000188, jsws 1.615e-11 |

### Chosen indices

The search starts at an objective of 0.665264 on its subset of the biases.

| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | kept | seconds |
|---|---|---|---|---|---|---|---|---|
| 1 | cgso | threshold | 0.593195 | 0.593 | 0.593 | 10.86 | yes | 136.5 |
| 2 | pclm | length | 0.53534 | 0.593 | 0.593 | 0.00 | no | 154.3 |

After the last refit on every bias the objective is 0.545681.

The gain is that of the index fitted alone, with every other value held. A step is kept when that gain is at least 1% of the objective, and the search stops at the first that is not or after 16 indices.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | -0.075 | 0 | 0 | V |
| cgso | threshold | -1.32693e-10 | -1.08921e-09 | 7.92974e-10 | F/m |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| dlc | 3.13572e-08 | m |
| vth0 | -0.612342 | V |
| k1 | 0.790906 | V^0.5 |
| k2 | -0.00407296 | - |
| dvt0 | 1.47464 | - |
| dvt1 | 0.154884 | - |
| dsub | 10 | - |
| drout | 0 | - |
| eta0 | 5 | - |
| etab | -5 | 1/V |
| voff | -0.389095 | V |
| nfactor | 0.388902 | - |
| cdscd | 0.000615678 | F/(V m^2) |
| minv | -0.167967 | - |
| u0 | 0.00142499 | m^2/(V s) |
| ua | -1.58719e-09 | m/V |
| ub | 7.71452e-19 | (m/V)^2 |
| uc | 4.20765e-11 | m/V^2 |
| vsat | 9734.17 | m/s |
| a0 | 3.78865 | - |
| ags | 9.14849 | 1/V |
| keta | 0.0433451 | 1/V |
| pclm | 4.19988 | - |
| pdiblc1 | 0 | - |
| pdiblc2 | 0 | - |
| pdiblcb | 5 | 1/V |
| pscbe1 | 2.48936e+08 | V/m |
| pscbe2 | 0 | m/V |
| rdsw | 14757.8 | ohm um |
| prwg | 50 | 1/V |
| prwb | -10 | 1/V^0.5 |
| rsh | 1023.68 | ohm/sq |
| kt1 | -0.58102 | V |
| kt2 | -0.076414 | - |
| ute | -0.0660587 | - |
| ua1 | -6.1182e-10 | m/V |
| ub1 | 7.94006e-19 | (m/V)^2 |
| uc1 | -2.43655e-11 | m/V^2 |
| at | 8399.16 | m/s |
| cgso | 7.61585e-10 | F/m |
| cgdo | 0 | F/m |
| cf | 0 | F/m |
| voffcv | 0.0904497 | V |
| noff | 1.68513 | - |
| acde | 9.88397 | m/V |
| moin | 5.58844 | - |
| cjs | 0.000526888 | F/m^2 |
| mjs | 0 | - |
| pbs | 0.1 | V |
| cjsws | 5.99256e-10 | F/m |
| mjsws | 0.99 | - |
| pbsws | 0.558244 | V |
| cjswgs | 1.30664e-11 | F/m |
| mjswgs | 0.99 | - |
| pbswgs | 0.1 | V |
| jss | 0.000187977 | A/m^2 |
| jsws | 1.61476e-11 | A/m |

### Time

| stage | seconds |
|---|---|
| read data | 1.1 |
| nominal stages | 292.4 |
| greedy search | 290.8 |
| last refit on every bias | 652.5 |
| accuracy check | 0.3 |

