# Model fit

This report was written by `luprox fit --device all --workers 3 --ablation` at commit 0068284. The whole fit took 1671 s.

Each device's model follows equation 6 of "TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2), and the indices were chosen by the greedy search of equations 13 to 15. The objective is equation 8: the sum over quantities of the mean squared relative error over training points and bias points, plus the bound penalty and the ridge.

## sky130_fd_pr__nfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 6.389 | 8.723 | 64804 | 92 | 17201 | 37 |
| gm | 9.455 | 12.307 | 61758 | 3138 | 16249 | 989 |
| gds | 10.249 | 13.700 | 64896 | 0 | 17238 | 0 |
| cg | 3.652 | 3.856 | 4992 | 0 | 1326 | 0 |
| cd | 6.147 | 6.340 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 10.252 | 18.541 | 128 |
| unseen | 9.988 | 18.894 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 2.591 (+0.55) | 6.722 (-0.77) | 9.930 (-4.52) | 5.720 (+0.11) |
| gm | 14.692 (+0.21) | 11.495 (-3.35) | 10.801 (-4.80) | 6.660 (+0.19) |
| gds | 5.348 (+0.81) | 10.924 (-0.56) | 13.455 (-1.94) | 10.055 (-0.44) |
| cg | 2.927 (+2.65) | 2.744 (+0.79) | 6.174 (-5.58) | 3.046 (+0.30) |
| cd | 2.814 (-1.09) | none | none | 8.226 (+0.40) |

### Chosen indices

The nominal fit ended at an objective of 0.578724 (data 0.57872, penalty 3.78e-06, ridge 0).

| step | parameter | deviation | screened | after refit | gain (%) | kept |
|---|---|---|---|---|---|---|
| 1 | vth0 | threshold | 0.485919 | 0.0749596 | 87.05 | yes |
| 2 | etab | length | 0.0568505 | 0.044643 | 40.44 | yes |
| 3 | mstar | length | 0.0401238 | 0.0344771 | 22.77 | yes |
| 4 | phi | length | 0.033681 | 0.0318805 | 7.53 | yes |
| 5 | kt1 | length | 0.0313576 | 0.0312348 | 2.03 | yes |
| 6 | vsat | length | 0.0308223 | 0.0304165 | 2.62 | yes |
| 7 | rsw | threshold | 0.0301443 | 0.0300544 | 1.19 | yes |
| 8 | pclm | length | 0.029789 | 0.0293539 | 2.33 | yes |
| 9 | nfactor | length | 0.0291879 | 0.0286438 | 2.42 | yes |
| 10 | agidl | length | 0.0285122 | 0.0284965 | 0.51 | no |

A step is kept when it lowers the objective by at least 1%, and the search stops at the first that does not or after 16 indices.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | 0.0752555 | -3.59289e-05 | 0.00020399 | V |
| etab | length | -0.0101599 | 0.000648486 | 0.000317108 | 1/V |
| mstar | length | -0.0787615 | 0.0754407 | -0.0350231 | 1 |
| phi | length | -0.0825591 | 0.0466187 | -0.0231793 | V |
| kt1 | length | 0.0105956 | -0.00272448 | 0.00334281 | V |
| vsat | length | 28483.8 | -534.137 | 139.291 | m/s |
| rsw | threshold | 0.000181231 | -4.05076e-05 | 5.56446e-05 | ohm m |
| pclm | length | -0.0189041 | 0.0156971 | -0.00585616 | 1 |
| nfactor | length | 0.0032059 | 0.0152613 | -0.00354377 | 1 |

### Nominal values

| parameter | value | unit |
|---|---|---|
| vth0 | 0.782141 | V |
| gamma | 0.73184 | V^0.5 |
| phi | 1.16363 | V |
| eta0 | 0.0354675 | 1 |
| nfactor | 1.15204 | 1 |
| u0 | 0.0702499 | m^2/Vs |
| theta | 0.863082 | 1/V |
| vsat | 129544 | m/s |
| pclm | 0.109242 | 1 |
| dlen | 1.30464e-08 | m |
| dwid | 2.00646e-07 | m |
| rsw | 0.00102508 | ohm m |
| kt1 | -0.0896046 | V |
| ute | -0.815542 | 1 |
| at | 16451.1 | m/s |
| toxe | 3.42949e-09 | m |
| cgo | 4.25066e-10 | F/m |
| cj | 0.00112224 | F/m^2 |
| cjsw | 1.36714e-10 | F/m |
| mj | 0.334299 | 1 |
| pb | 0.22048 | V |
| gjmin | 1.00896e-12 | S |
| voff | -0.068298 | V |
| etab | 0.011628 | 1/V |
| etad | 0.117702 | 1/V |
| theta2 | 0.12703 | 1/V^2 |
| voffcv | -0.0816612 | V |
| noff | 3.95387 | 1 |
| k2 | -0.143721 | 1 |
| nds | 0.0183695 | 1/V |
| kt2 | 0.00813411 | 1 |
| js | 5.06117e-16 | A |
| ej | 1.00546 | V |
| agidl | -1.99414e-08 | A/(V m) |
| bgidl | 2.56894 | V |
| mstar | 0.46671 | 1 |
| delta | 0.0142201 | V |
| prwg | 9.52645 | 1/V |
| thetab | 0.125061 | 1/V^2 |

### Parameters beyond the starting list

Each parameter below was added to the 22 of the starting list where the residuals showed a systematic error none of them could carry. The table shows what each one removes: the nominal fit over 3 training points (the one nearest the nominal process at 25 C, the coldest and the hottest) with every parameter free, and again with this one held at the value where it has no effect. The RMS columns are relative errors in percent, with and without the parameter.

| parameter | role | objective with | without | Id | gm | gds | Cg | Cd |
|---|---|---|---|---|---|---|---|---|
| voff | subthreshold level against strong inversion | 0.079248 | 0.12114 | 13.26 / 17.11 | 17.47 / 22.40 | 16.15 / 19.02 | 3.72 / 3.80 | 6.06 / 6.37 |
| etab | DIBL growth with reverse body bias | 0.079248 | 0.10064 | 13.26 / 14.76 | 17.47 / 19.42 | 16.15 / 19.00 | 3.72 / 3.55 | 6.06 / 6.15 |
| etad | DIBL roll-off with drain voltage | 0.079248 | 0.082909 | 13.26 / 13.40 | 17.47 / 17.63 | 16.15 / 16.96 | 3.72 / 3.81 | 6.06 / 6.03 |
| theta2 | quadratic mobility degradation | 0.079248 | 0.079825 | 13.26 / 13.18 | 17.47 / 17.47 | 16.15 / 16.36 | 3.72 / 3.91 | 6.06 / 6.02 |
| voffcv | onset of the inversion charge | 0.079248 | 0.080933 | 13.26 / 13.24 | 17.47 / 17.48 | 16.15 / 16.14 | 3.72 / 6.76 | 6.06 / 4.71 |
| noff | width of the charge onset | 0.079248 | 0.083306 | 13.26 / 13.35 | 17.47 / 17.56 | 16.15 / 16.24 | 3.72 / 5.78 | 6.06 / 7.03 |
| k2 | linear body effect | 0.079248 | 0.10727 | 13.26 / 15.43 | 17.47 / 20.37 | 16.15 / 18.10 | 3.72 / 6.64 | 6.06 / 6.91 |
| nds | subthreshold slope growth with drain voltage | 0.079248 | 0.079495 | 13.26 / 13.24 | 17.47 / 17.61 | 16.15 / 16.09 | 3.72 / 3.69 | 6.06 / 6.07 |
| kt2 | body effect on the threshold temperature coefficient | 0.079248 | 0.11105 | 13.26 / 16.24 | 17.47 / 20.61 | 16.15 / 19.31 | 3.72 / 3.67 | 6.06 / 5.96 |
| js | junction saturation current (with ej) | 0.079248 | 0.10798 | 13.26 / 21.31 | 17.47 / 17.58 | 16.15 / 16.31 | 3.72 / 3.71 | 6.06 / 6.06 |
| agidl | gate-induced drain leakage (with bgidl) | 0.079248 | 0.08137 | 13.26 / 13.37 | 17.47 / 17.95 | 16.15 / 16.20 | 3.72 / 3.72 | 6.06 / 6.03 |
| mstar | width of moderate inversion | 0.079248 | 0.080022 | 13.26 / 13.34 | 17.47 / 17.60 | 16.15 / 16.20 | 3.72 / 3.63 | 6.06 / 6.07 |
| delta | sharpness of the saturation knee | 0.079248 | 0.079258 | 13.26 / 13.25 | 17.47 / 17.48 | 16.15 / 16.15 | 3.72 / 3.72 | 6.06 / 6.06 |
| prwg | gate dependence of the series resistance | 0.079248 | 0.084643 | 13.26 / 14.00 | 17.47 / 18.02 | 16.15 / 16.45 | 3.72 / 4.00 | 6.06 / 6.23 |
| thetab | body effect on mobility degradation | 0.079248 | 0.08086 | 13.26 / 13.50 | 17.47 / 17.62 | 16.15 / 16.29 | 3.72 / 3.65 | 6.06 / 6.09 |

### Time

| stage | seconds |
|---|---|
| read data | 0.9 |
| nominal fit | 106.2 |
| screening | 31.4 |
| refits | 521.6 |
| accuracy check | 1.1 |
| ablation fits | 51.8 |

## sky130_fd_pr__pfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 10.503 | 13.489 | 64836 | 60 | 17212 | 26 |
| gm | 18.575 | 45.112 | 62075 | 2821 | 16222 | 1016 |
| gds | 15.269 | 19.100 | 64896 | 0 | 17238 | 0 |
| cg | 4.723 | 4.998 | 4992 | 0 | 1326 | 0 |
| cd | 9.002 | 9.394 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 7.884 | 18.786 | 128 |
| unseen | 10.258 | 21.946 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 10.047 (+1.69) | 13.948 (-5.57) | 14.931 (-5.57) | 7.533 (-0.61) |
| gm | 35.465 (-7.25) | 22.643 (-10.62) | 15.443 (-5.72) | 11.659 (-0.36) |
| gds | 19.820 (-2.47) | 16.689 (-4.23) | 18.209 (-2.46) | 12.100 (+0.20) |
| cg | 3.962 (+2.43) | 5.424 (+0.10) | 7.704 (-6.54) | 3.402 (+0.87) |
| cd | 4.691 (-1.26) | none | none | 11.835 (-0.71) |

### Chosen indices

The nominal fit ended at an objective of 0.932436 (data 0.9324, penalty 3.64e-05, ridge 0).

| step | parameter | deviation | screened | after refit | gain (%) | kept |
|---|---|---|---|---|---|---|
| 1 | nfactor | length | 0.829377 | 0.677355 | 27.36 | yes |
| 2 | vth0 | threshold | 0.544212 | 0.263893 | 61.04 | yes |
| 3 | etab | length | 0.239697 | 0.184753 | 29.99 | yes |
| 4 | agidl | length | 0.173411 | 0.162453 | 12.07 | yes |
| 5 | etad | length | 0.156812 | 0.130365 | 19.75 | yes |
| 6 | voffcv | length | 0.128054 | 0.123563 | 5.22 | yes |
| 7 | bgidl | length | 0.121803 | 0.118683 | 3.95 | yes |
| 8 | mstar | length | 0.11659 | 0.110468 | 6.92 | yes |
| 9 | k2 | length | 0.108997 | 0.103229 | 6.55 | yes |
| 10 | theta | length | 0.102102 | 0.100386 | 2.75 | yes |
| 11 | toxe | length | 0.0995811 | 0.095178 | 5.19 | yes |
| 12 | kt2 | length | 0.0945535 | 0.0941514 | 1.08 | yes |
| 13 | eta0 | length | 0.0938587 | 0.079292 | 15.78 | yes |
| 14 | kt1 | length | 0.0790904 | 0.0787297 | 0.71 | no |

A step is kept when it lowers the objective by at least 1%, and the search stops at the first that does not or after 16 indices.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| nfactor | length | -0.179238 | 0.00059529 | 0.00697266 | 1 |
| vth0 | threshold | 0.072256 | -0.00177894 | 0.0012344 | V |
| etab | length | -0.000117311 | -0.00350568 | -0.000397492 | 1/V |
| agidl | length | -0.011024 | 0.0408398 | -0.0323956 | A/(V m) |
| etad | length | 0.0411781 | 0.255749 | 0.230668 | 1/V |
| voffcv | length | 0.0314503 | -0.031096 | 0.0051375 | V |
| bgidl | length | 1.13783 | 5.4634 | -1.21931 | V |
| mstar | length | -0.054542 | -0.00446317 | 0.00884848 | 1 |
| k2 | length | 0.0217316 | -0.00574409 | -0.00410733 | 1 |
| theta | length | -0.705592 | 0.297166 | -0.223015 | 1/V |
| toxe | length | 2.79471e-10 | 6.43785e-11 | 3.6033e-11 | m |
| kt2 | length | -0.0155182 | -0.035148 | 0.0116184 | 1 |
| eta0 | length | -0.0466425 | 0.0225504 | 0.0108214 | 1 |

### Nominal values

| parameter | value | unit |
|---|---|---|
| vth0 | 0.876337 | V |
| gamma | 1.33542 | V^0.5 |
| phi | 1.83378 | V |
| eta0 | 0.0439696 | 1 |
| nfactor | 1.09678 | 1 |
| u0 | 0.00934525 | m^2/Vs |
| theta | 3.09386 | 1/V |
| vsat | 500003 | m/s |
| pclm | 2.05461 | 1 |
| dlen | 7.5848e-08 | m |
| dwid | 2.9855e-07 | m |
| rsw | 0.00300001 | ohm m |
| kt1 | -0.408759 | V |
| ute | -0.112387 | 1 |
| at | -100000 | m/s |
| toxe | 2.12029e-09 | m |
| cgo | 2.2229e-10 | F/m |
| cj | 0.000929717 | F/m^2 |
| cjsw | 1.40564e-10 | F/m |
| mj | 0.391785 | 1 |
| pb | 0.209604 | V |
| gjmin | 1.04028e-12 | S |
| voff | -0.272227 | V |
| etab | 0.00466807 | 1/V |
| etad | 0.016058 | 1/V |
| theta2 | -1.32539 | 1/V^2 |
| voffcv | -0.058824 | V |
| noff | 4.53879 | 1 |
| k2 | -0.292392 | 1 |
| nds | 0.00781439 | 1/V |
| kt2 | 0.0655614 | 1 |
| js | 4.99659e-16 | A |
| ej | 1.02608 | V |
| agidl | 0.00204681 | A/(V m) |
| bgidl | 16.2334 | V |
| mstar | 0.506499 | 1 |
| delta | 0.00927832 | V |
| prwg | 4.22498 | 1/V |
| thetab | 0.126736 | 1/V^2 |

### Parameters beyond the starting list

Each parameter below was added to the 22 of the starting list where the residuals showed a systematic error none of them could carry. The table shows what each one removes: the nominal fit over 3 training points (the one nearest the nominal process at 25 C, the coldest and the hottest) with every parameter free, and again with this one held at the value where it has no effect. The RMS columns are relative errors in percent, with and without the parameter.

| parameter | role | objective with | without | Id | gm | gds | Cg | Cd |
|---|---|---|---|---|---|---|---|---|
| voff | subthreshold level against strong inversion | 0.20648 | 0.39626 | 21.00 / 31.57 | 27.38 / 40.35 | 27.07 / 34.34 | 7.79 / 8.41 | 8.99 / 9.35 |
| etab | DIBL growth with reverse body bias | 0.20648 | 0.20953 | 21.00 / 21.23 | 27.38 / 27.38 | 27.07 / 27.42 | 7.79 / 7.75 | 8.99 / 9.10 |
| etad | DIBL roll-off with drain voltage | 0.20648 | 0.20783 | 21.00 / 20.83 | 27.38 / 27.40 | 27.07 / 27.34 | 7.79 / 8.25 | 8.99 / 8.82 |
| theta2 | quadratic mobility degradation | 0.20648 | 0.20647 | 21.00 / 21.01 | 27.38 / 27.38 | 27.07 / 27.05 | 7.79 / 7.81 | 8.99 / 8.99 |
| voffcv | onset of the inversion charge | 0.20648 | 0.20656 | 21.00 / 21.04 | 27.38 / 27.38 | 27.07 / 27.08 | 7.79 / 7.06 | 8.99 / 9.48 |
| noff | width of the charge onset | 0.20648 | 0.21338 | 21.00 / 21.28 | 27.38 / 27.44 | 27.07 / 27.30 | 7.79 / 8.21 | 8.99 / 10.76 |
| k2 | linear body effect | 0.20648 | 0.23733 | 21.00 / 23.01 | 27.38 / 29.32 | 27.07 / 28.51 | 7.79 / 8.57 | 8.99 / 9.89 |
| nds | subthreshold slope growth with drain voltage | 0.20648 | 0.20651 | 21.00 / 20.95 | 27.38 / 27.43 | 27.07 / 27.03 | 7.79 / 7.93 | 8.99 / 8.95 |
| kt2 | body effect on the threshold temperature coefficient | 0.20648 | 0.23264 | 21.00 / 23.74 | 27.38 / 28.16 | 27.07 / 28.79 | 7.79 / 7.28 | 8.99 / 9.37 |
| js | junction saturation current (with ej) | 0.20648 | 0.21604 | 21.00 / 23.07 | 27.38 / 27.38 | 27.07 / 27.12 | 7.79 / 7.93 | 8.99 / 8.96 |
| agidl | gate-induced drain leakage (with bgidl) | 0.20648 | 0.20684 | 21.00 / 20.97 | 27.38 / 27.24 | 27.07 / 27.28 | 7.79 / 7.85 | 8.99 / 8.98 |
| mstar | width of moderate inversion | 0.20648 | 0.20642 | 21.00 / 20.99 | 27.38 / 27.37 | 27.07 / 27.06 | 7.79 / 7.83 | 8.99 / 8.98 |
| delta | sharpness of the saturation knee | 0.20648 | 0.20727 | 21.00 / 21.25 | 27.38 / 27.35 | 27.07 / 27.17 | 7.79 / 7.00 | 8.99 / 9.27 |
| prwg | gate dependence of the series resistance | 0.20648 | 0.20648 | 21.00 / 21.00 | 27.38 / 27.38 | 27.07 / 27.06 | 7.79 / 7.80 | 8.99 / 9.00 |
| thetab | body effect on mobility degradation | 0.20648 | 0.20732 | 21.00 / 21.06 | 27.38 / 27.56 | 27.07 / 26.99 | 7.79 / 7.75 | 8.99 / 9.01 |

### Time

| stage | seconds |
|---|---|
| read data | 0.5 |
| nominal fit | 94.3 |
| screening | 39.8 |
| refits | 686.1 |
| accuracy check | 0.8 |
| ablation fits | 136.8 |

