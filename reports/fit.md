# Model fit

This report was written by `luprox fit --device all --workers 3 --ablation` at commit aeb921f. The whole fit took 1485 s.

Each device's model follows equation 6 of "TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2), and the indices were chosen by the greedy search of equations 13 to 15. The objective is equation 8: the sum over quantities of the mean squared relative error over training points and bias points, plus the bound penalty and the ridge.

## sky130_fd_pr__nfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 5.642 | 8.186 | 64804 | 92 | 17201 | 37 |
| gm | 8.582 | 11.617 | 61758 | 3138 | 16249 | 989 |
| gds | 9.540 | 12.881 | 64896 | 0 | 17238 | 0 |
| cg | 3.557 | 3.828 | 4992 | 0 | 1326 | 0 |
| cd | 6.068 | 6.271 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 7.804 | 21.396 | 128 |
| unseen | 10.232 | 20.729 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 2.657 (-0.08) | 5.705 (+0.03) | 8.248 (-3.29) | 5.320 (-0.25) |
| gm | 13.819 (-1.30) | 8.961 (-1.07) | 9.254 (-3.83) | 6.709 (-0.23) |
| gds | 4.519 (+0.21) | 9.593 (+0.90) | 11.930 (-1.15) | 9.810 (-0.45) |
| cg | 2.020 (+1.85) | 2.541 (+0.41) | 5.689 (-4.89) | 3.353 (+0.59) |
| cd | 2.772 (-0.67) | none | none | 8.122 (-0.20) |

### Chosen indices

The nominal fit ended at an objective of 0.573665 (data 0.573662, penalty 2.66e-06, ridge 0).

| step | parameter | deviation | screened | after refit | gain (%) | kept |
|---|---|---|---|---|---|---|
| 1 | vth0 | threshold | 0.481106 | 0.0736789 | 87.16 | yes |
| 2 | etab | length | 0.0530017 | 0.0425823 | 42.21 | yes |
| 3 | mstar | length | 0.0377164 | 0.0317332 | 25.48 | yes |
| 4 | k2 | length | 0.0310363 | 0.02885 | 9.09 | yes |
| 5 | kt1 | length | 0.0281456 | 0.0280053 | 2.93 | yes |
| 6 | vsat | length | 0.0273881 | 0.0267283 | 4.56 | yes |
| 7 | rsw | threshold | 0.0264582 | 0.0263704 | 1.34 | yes |
| 8 | pclm | length | 0.0261189 | 0.0256332 | 2.80 | yes |
| 9 | agidl | length | 0.0254142 | 0.0253516 | 1.10 | yes |
| 10 | abulk | length | 0.0251898 | 0.0246025 | 2.95 | yes |
| 11 | voffcv | length | 0.0244822 | 0.0244336 | 0.69 | no |

A step is kept when it lowers the objective by at least 1%, and the search stops at the first that does not or after 16 indices.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | 0.0751861 | -2.25441e-05 | 0.000215785 | V |
| etab | length | -0.00920589 | -0.000285848 | 0.00042614 | 1/V |
| mstar | length | -0.0871775 | 0.0858461 | -0.0391166 | 1 |
| k2 | length | 0.00884739 | -0.00640295 | 0.0023615 | 1 |
| kt1 | length | 0.0130882 | -0.00426083 | 0.00176411 | V |
| vsat | length | 36630 | 1061.94 | 519.041 | m/s |
| rsw | threshold | 0.000146527 | -3.34492e-05 | 3.89291e-05 | ohm m |
| pclm | length | -0.0232562 | 0.0211179 | -0.00545149 | 1 |
| agidl | length | 3.41183e-08 | -1.32865e-08 | -1.51926e-08 | A/(V m) |
| abulk | length | 0.00974121 | 0.0493415 | -0.0182626 | 1 |

### Nominal values

| parameter | value | unit |
|---|---|---|
| vth0 | 0.76729 | V |
| gamma | 0.727361 | V^0.5 |
| phi | 1.02158 | V |
| eta0 | 0.0339574 | 1 |
| nfactor | 1.25795 | 1 |
| u0 | 0.0596505 | m^2/Vs |
| theta | 0.72469 | 1/V |
| vsat | 135725 | m/s |
| pclm | 0.121535 | 1 |
| dlen | 1.47674e-08 | m |
| dwid | 2.54648e-07 | m |
| rsw | 0.000666795 | ohm m |
| kt1 | -0.0929762 | V |
| ute | -0.766295 | 1 |
| at | 20259.3 | m/s |
| toxe | 3.19558e-09 | m |
| cgo | 4.74284e-10 | F/m |
| cj | 0.00114183 | F/m^2 |
| cjsw | 1.38678e-10 | F/m |
| mj | 0.347435 | 1 |
| pb | 0.242052 | V |
| gjmin | 1.00788e-12 | S |
| voff | -0.0726601 | V |
| etab | 0.0126794 | 1/V |
| etad | 0.119345 | 1/V |
| theta2 | 0.142943 | 1/V^2 |
| voffcv | -0.0813342 | V |
| noff | 4.07458 | 1 |
| k2 | -0.145439 | 1 |
| nds | 0.0187398 | 1/V |
| kt2 | 0.0118498 | 1 |
| js | 5.96403e-16 | A |
| ej | 0.98779 | V |
| agidl | -1.01802e-08 | A/(V m) |
| bgidl | 1.99984 | V |
| mstar | 0.463372 | 1 |
| delta | 0.0266154 | V |
| prwg | 7.84321 | 1/V |
| thetab | 0.0640792 | 1/V^2 |
| abulk | 0.61701 | 1 |

### Parameters beyond the starting list

Each parameter below was added to the 22 of the starting list where the residuals showed a systematic error none of them could carry. The table shows what each one removes: the nominal fit over 3 training points (the one nearest the nominal process at 25 C, the coldest and the hottest) with every parameter free, and again with this one held at the value where it has no effect. The RMS columns are relative errors in percent, with and without the parameter.

| parameter | role | objective with | without | Id | gm | gds | Cg | Cd |
|---|---|---|---|---|---|---|---|---|
| voff | subthreshold level against strong inversion | 0.078457 | 0.12134 | 13.19 / 17.15 | 17.44 / 22.44 | 16.04 / 18.98 | 3.64 / 3.81 | 6.00 / 6.39 |
| etab | DIBL growth with reverse body bias | 0.078457 | 0.10059 | 13.19 / 14.79 | 17.44 / 19.42 | 16.04 / 18.95 | 3.64 / 3.58 | 6.00 / 6.16 |
| etad | DIBL roll-off with drain voltage | 0.078457 | 0.081878 | 13.19 / 13.33 | 17.44 / 17.60 | 16.04 / 16.79 | 3.64 / 3.70 | 6.00 / 5.96 |
| theta2 | quadratic mobility degradation | 0.078457 | 0.079343 | 13.19 / 13.17 | 17.44 / 17.52 | 16.04 / 16.24 | 3.64 / 3.59 | 6.00 / 6.02 |
| voffcv | onset of the inversion charge | 0.078457 | 0.080178 | 13.19 / 13.18 | 17.44 / 17.43 | 16.04 / 16.03 | 3.64 / 6.68 | 6.00 / 4.76 |
| noff | width of the charge onset | 0.078457 | 0.082623 | 13.19 / 13.29 | 17.44 / 17.51 | 16.04 / 16.15 | 3.64 / 5.79 | 6.00 / 6.98 |
| k2 | linear body effect | 0.078457 | 0.10235 | 13.19 / 15.01 | 17.44 / 19.67 | 16.04 / 17.87 | 3.64 / 6.37 | 6.00 / 7.16 |
| nds |  | 0.078457 | 0.078846 | 13.19 / 13.18 | 17.44 / 17.61 | 16.04 / 15.99 | 3.64 / 3.59 | 6.00 / 6.02 |
| kt2 | body effect on the threshold temperature coefficient | 0.078457 | 0.11006 | 13.19 / 16.12 | 17.44 / 20.50 | 16.04 / 19.22 | 3.64 / 3.93 | 6.00 / 5.97 |
| js | junction saturation current (with ej) | 0.078457 | 0.10731 | 13.19 / 21.29 | 17.44 / 17.53 | 16.04 / 16.22 | 3.64 / 3.64 | 6.00 / 6.01 |
| agidl | gate-induced drain leakage (with bgidl) | 0.078457 | 0.080933 | 13.19 / 13.31 | 17.44 / 17.98 | 16.04 / 16.12 | 3.64 / 3.66 | 6.00 / 5.98 |
| mstar | width of moderate inversion | 0.078457 | 0.079284 | 13.19 / 13.29 | 17.44 / 17.57 | 16.04 / 16.08 | 3.64 / 3.55 | 6.00 / 6.01 |
| delta |  | 0.078457 | 0.078554 | 13.19 / 13.18 | 17.44 / 17.44 | 16.04 / 16.07 | 3.64 / 3.64 | 6.00 / 6.01 |
| prwg | gate dependence of the series resistance | 0.078457 | 0.083481 | 13.19 / 13.89 | 17.44 / 17.98 | 16.04 / 16.28 | 3.64 / 3.93 | 6.00 / 6.18 |
| thetab | body effect on mobility degradation | 0.078457 | 0.079396 | 13.19 / 13.32 | 17.44 / 17.56 | 16.04 / 16.10 | 3.64 / 3.60 | 6.00 / 6.01 |
| abulk | bulk-charge factor against the body effect | 0.078457 | 0.079248 | 13.19 / 13.26 | 17.44 / 17.47 | 16.04 / 16.15 | 3.64 / 3.72 | 6.00 / 6.06 |

### Time

| stage | seconds |
|---|---|
| read data | 0.8 |
| nominal fit | 108.7 |
| screening | 25.1 |
| refits | 452.8 |
| accuracy check | 1.2 |
| ablation fits | 55.0 |

## sky130_fd_pr__pfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 10.040 | 12.513 | 64836 | 60 | 17212 | 26 |
| gm | 17.824 | 43.018 | 62075 | 2821 | 16222 | 1016 |
| gds | 14.904 | 18.889 | 64896 | 0 | 17238 | 0 |
| cg | 4.404 | 4.838 | 4992 | 0 | 1326 | 0 |
| cd | 9.164 | 9.453 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 7.883 | 21.652 | 128 |
| unseen | 9.240 | 18.562 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 9.418 (+1.42) | 12.844 (-4.72) | 14.012 (-4.52) | 7.657 (-0.91) |
| gm | 34.138 (-6.60) | 20.432 (-8.73) | 14.799 (-4.95) | 11.793 (-0.42) |
| gds | 19.509 (-3.01) | 15.780 (-3.86) | 17.609 (-1.21) | 12.002 (+0.08) |
| cg | 3.204 (+0.63) | 4.798 (-0.39) | 6.856 (-5.58) | 3.616 (+1.71) |
| cd | 4.655 (-0.56) | none | none | 12.095 (-1.72) |

### Chosen indices

The nominal fit ended at an objective of 0.92618 (data 0.926145, penalty 3.51e-05, ridge 0).

| step | parameter | deviation | screened | after refit | gain (%) | kept |
|---|---|---|---|---|---|---|
| 1 | nfactor | length | 0.824979 | 0.673215 | 27.31 | yes |
| 2 | vth0 | threshold | 0.538439 | 0.438527 | 34.86 | yes |
| 3 | etab | length | 0.415434 | 0.184645 | 57.89 | yes |
| 4 | agidl | length | 0.17376 | 0.161837 | 12.35 | yes |
| 5 | etad | length | 0.156132 | 0.123858 | 23.47 | yes |
| 6 | mstar | length | 0.122129 | 0.116417 | 6.01 | yes |
| 7 | bgidl | length | 0.114359 | 0.111017 | 4.64 | yes |
| 8 | k2 | length | 0.109322 | 0.103086 | 7.14 | yes |
| 9 | voffcv | length | 0.102184 | 0.101975 | 1.08 | yes |
| 10 | theta | length | 0.100841 | 0.0989095 | 3.01 | yes |
| 11 | toxe | length | 0.0980964 | 0.0936804 | 5.29 | yes |
| 12 | kt2 | length | 0.092987 | 0.0925836 | 1.17 | yes |
| 13 | eta0 | length | 0.0922894 | 0.0764974 | 17.37 | yes |
| 14 | kt1 | length | 0.0763162 | 0.0744674 | 2.65 | yes |
| 15 | agidl | threshold | 0.0743306 | 0.0740155 | 0.61 | no |

A step is kept when it lowers the objective by at least 1%, and the search stops at the first that does not or after 16 indices.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| nfactor | length | -0.175778 | 0.000970103 | -0.0106361 | 1 |
| vth0 | threshold | 0.072394 | -0.00176043 | 0.00119415 | V |
| etab | length | -0.00310755 | -0.00372884 | 0.00272476 | 1/V |
| agidl | length | -0.0099356 | 0.0379619 | -0.0307404 | A/(V m) |
| etad | length | -0.0753224 | 0.0391555 | 0.142035 | 1/V |
| mstar | length | -0.0496096 | -0.005827 | 0.00394651 | 1 |
| bgidl | length | 1.56855 | 5.27905 | -2.13109 | V |
| k2 | length | 0.0176806 | -0.00594709 | -5.83093e-05 | 1 |
| voffcv | length | 0.049632 | -0.0181833 | -0.0179144 | V |
| theta | length | -0.57787 | 0.390902 | -0.321772 | 1/V |
| toxe | length | 2.5352e-10 | 3.05884e-11 | 9.0754e-11 | m |
| kt2 | length | -0.0189433 | -0.0220339 | 0.00642164 | 1 |
| eta0 | length | -0.0601787 | 0.0162106 | 0.0202174 | 1 |
| kt1 | length | 0.00774697 | -0.0178801 | 0.0031252 | V |

### Nominal values

| parameter | value | unit |
|---|---|---|
| vth0 | 0.90435 | V |
| gamma | 1.45173 | V^0.5 |
| phi | 1.88458 | V |
| eta0 | 0.0549262 | 1 |
| nfactor | 1.2007 | 1 |
| u0 | 0.0134437 | m^2/Vs |
| theta | 3.76613 | 1/V |
| vsat | 57195.2 | m/s |
| pclm | 0.157892 | 1 |
| dlen | 7.66567e-08 | m |
| dwid | 3e-07 | m |
| rsw | 0.00300001 | ohm m |
| kt1 | -0.371997 | V |
| ute | 0.0195689 | 1 |
| at | 43041.1 | m/s |
| toxe | 2.25096e-09 | m |
| cgo | 2.18282e-10 | F/m |
| cj | 0.000888602 | F/m^2 |
| cjsw | 1.48428e-10 | F/m |
| mj | 0.40227 | 1 |
| pb | 0.22615 | V |
| gjmin | 1.03889e-12 | S |
| voff | -0.309238 | V |
| etab | 0.0042782 | 1/V |
| etad | 0.00871334 | 1/V |
| theta2 | -1.9969 | 1/V^2 |
| voffcv | -0.0956413 | V |
| noff | 4.72558 | 1 |
| k2 | -0.322559 | 1 |
| nds | -0.00201135 | 1/V |
| kt2 | 0.0652533 | 1 |
| js | 5.2427e-16 | A |
| ej | 1.02188 | V |
| agidl | 0.00214772 | A/(V m) |
| bgidl | 16.3029 | V |
| mstar | 0.50662 | 1 |
| delta | 0.00401489 | V |
| prwg | 2.83421 | 1/V |
| thetab | 0.0920492 | 1/V^2 |
| abulk | 0.797047 | 1 |

### Parameters beyond the starting list

Each parameter below was added to the 22 of the starting list where the residuals showed a systematic error none of them could carry. The table shows what each one removes: the nominal fit over 3 training points (the one nearest the nominal process at 25 C, the coldest and the hottest) with every parameter free, and again with this one held at the value where it has no effect. The RMS columns are relative errors in percent, with and without the parameter.

| parameter | role | objective with | without | Id | gm | gds | Cg | Cd |
|---|---|---|---|---|---|---|---|---|
| voff | subthreshold level against strong inversion | 0.20622 | 0.38674 | 21.22 / 31.00 | 27.30 / 39.53 | 27.12 / 33.87 | 6.41 / 10.59 | 9.52 / 9.16 |
| etab | DIBL growth with reverse body bias | 0.20622 | 0.20969 | 21.22 / 21.42 | 27.30 / 27.33 | 27.12 / 27.51 | 6.41 / 6.57 | 9.52 / 9.55 |
| etad | DIBL roll-off with drain voltage | 0.20622 | 0.20773 | 21.22 / 20.85 | 27.30 / 27.40 | 27.12 / 27.34 | 6.41 / 8.10 | 9.52 / 8.87 |
| theta2 | quadratic mobility degradation | 0.20622 | 0.2062 | 21.22 / 21.22 | 27.30 / 27.34 | 27.12 / 27.07 | 6.41 / 6.49 | 9.52 / 9.44 |
| voffcv | onset of the inversion charge | 0.20622 | 0.20613 | 21.22 / 21.20 | 27.30 / 27.31 | 27.12 / 27.08 | 6.41 / 6.87 | 9.52 / 9.24 |
| noff | width of the charge onset | 0.20622 | 0.21211 | 21.22 / 21.28 | 27.30 / 27.34 | 27.12 / 27.22 | 6.41 / 7.83 | 9.52 / 10.91 |
| k2 | linear body effect | 0.20622 | 0.23104 | 21.22 / 22.41 | 27.30 / 28.83 | 27.12 / 28.20 | 6.41 / 9.11 | 9.52 / 9.93 |
| nds |  | 0.20622 | 0.20696 | 21.22 / 21.20 | 27.30 / 27.50 | 27.12 / 27.04 | 6.41 / 6.69 | 9.52 / 9.37 |
| kt2 | body effect on the threshold temperature coefficient | 0.20622 | 0.231 | 21.22 / 23.55 | 27.30 / 28.13 | 27.12 / 28.60 | 6.41 / 8.09 | 9.52 / 9.00 |
| js | junction saturation current (with ej) | 0.20622 | 0.21586 | 21.22 / 23.33 | 27.30 / 27.32 | 27.12 / 27.14 | 6.41 / 6.50 | 9.52 / 9.44 |
| agidl | gate-induced drain leakage (with bgidl) | 0.20622 | 0.20651 | 21.22 / 21.20 | 27.30 / 27.16 | 27.12 / 27.33 | 6.41 / 6.50 | 9.52 / 9.44 |
| mstar | width of moderate inversion | 0.20622 | 0.2061 | 21.22 / 21.21 | 27.30 / 27.32 | 27.12 / 27.08 | 6.41 / 6.52 | 9.52 / 9.44 |
| delta |  | 0.20622 | 0.20623 | 21.22 / 21.21 | 27.30 / 27.32 | 27.12 / 27.09 | 6.41 / 6.57 | 9.52 / 9.41 |
| prwg | gate dependence of the series resistance | 0.20622 | 0.20629 | 21.22 / 21.02 | 27.30 / 27.37 | 27.12 / 27.06 | 6.41 / 7.58 | 9.52 / 9.07 |
| thetab | body effect on mobility degradation | 0.20622 | 0.20639 | 21.22 / 21.22 | 27.30 / 27.41 | 27.12 / 27.05 | 6.41 / 6.46 | 9.52 / 9.45 |
| abulk | bulk-charge factor against the body effect | 0.20622 | 0.20642 | 21.22 / 20.99 | 27.30 / 27.38 | 27.12 / 27.05 | 6.41 / 7.83 | 9.52 / 8.98 |

### Time

| stage | seconds |
|---|---|
| read data | 0.7 |
| nominal fit | 75.0 |
| screening | 35.7 |
| refits | 595.6 |
| accuracy check | 1.3 |
| ablation fits | 133.0 |

