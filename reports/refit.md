# Model fit

This report was written by `luprox fit --device all --workers 16 --report reports/refit.md --refit-from build/model-fit` at commit 9d610c1. The whole fit took 1088 s on 16 workers, the 2 devices side by side on 8 each.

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

### Refit

The model was refitted from `build/model-fit/nfet_01v8.json` on every bias of every training point, with its 63 fitted parameters and its 11 terms free, until Ceres reported convergence (0 iterations). Its stages and its search are those of the fit that wrote that file.

After the refit the objective is 0.000481824.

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
| read data | 0.4 |
| nominal stages | 0.0 |
| greedy search | 0.0 |
| last refit on every bias | 16.6 |
| accuracy check | 0.3 |

## sky130_fd_pr__pfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 11.090 | 14.692 | 64836 | 60 | 17212 | 26 |
| gm | 24.920 | 22.661 | 62075 | 2821 | 16222 | 1016 |
| gds | 18.862 | 23.044 | 64896 | 0 | 17238 | 0 |
| cg | 3.387 | 4.587 | 4992 | 0 | 1326 | 0 |
| cd | 1.967 | 2.252 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 0 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 9.110 | 30.101 | 128 |
| unseen | 13.292 | 32.355 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 17.092 (-8.17) | 15.815 (-8.74) | 11.628 (+1.77) | 5.929 (-0.12) |
| gm | 64.780 (-24.79) | 21.999 (-9.48) | 12.456 (+3.08) | 6.146 (-0.41) |
| gds | 32.251 (-20.22) | 22.410 (-11.91) | 17.944 (-2.91) | 11.317 (-0.71) |
| cg | 4.258 (-1.84) | 5.191 (-2.60) | 3.225 (+0.71) | 2.336 (+1.19) |
| cd | 1.598 (+0.20) | none | none | 2.277 (-0.74) |

### Refit

The model was refitted from `build/model-fit/pfet_01v8.json` on every bias of every training point, with its 75 fitted parameters and its 5 terms free, until Ceres reported convergence (94 iterations). Its stages and its search are those of the fit that wrote that file.

After the refit the objective is 0.111913.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | -0.0752237 | -0.00227083 | 0.0014791 | V |
| voff | length | 0.0171604 | 0.0154055 | 0.0358886 | V |
| voff | threshold | 0.00559882 | -0.0262835 | 0.0075905 | V |
| pclm | length | -21.7197 | 13.0954 | 4.51247 | - |
| kt2 | length | -0.0314377 | 0.0228105 | 0.0329977 | - |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| toxe | 4.32942e-09 | m |
| ngate | 0 | cm^-3 |
| lint | 2.77815e-08 | m |
| wint | 0 | m |
| dlc | -1.77034e-08 | m |
| dwc | 5e-08 | m |
| vth0 | -0.795971 | V |
| k1 | 0.892052 | V^0.5 |
| k2 | -0.169923 | - |
| k3 | 80 | - |
| k3b | 0 | 1/V |
| w0 | 2.5e-06 | m |
| lpe0 | -2.91713e-08 | m |
| dvt0 | 0.0480957 | - |
| dvt1 | 0.170886 | - |
| dvt2 | -0.343739 | 1/V |
| dsub | 0.707082 | - |
| drout | 0.660644 | - |
| eta0 | 0.478506 | - |
| etab | -0.0454899 | 1/V |
| voff | -0.351537 | V |
| nfactor | 1.66644 | - |
| cdsc | 0 | F/m^2 |
| cdscb | 1.54802e-05 | F/(V m^2) |
| cit | 0 | F/m^2 |
| u0 | 0.00223311 | m^2/(V s) |
| ua | -2e-09 | m/V |
| ub | 1.62208e-18 | (m/V)^2 |
| uc | -1.24358e-11 | m/V^2 |
| ud | 0 | m^-2 |
| vsat | 122623 | m/s |
| a0 | 1.36194 | - |
| ags | 10 | 1/V |
| a2 | 1 | - |
| b0 | 4.69761e-07 | m |
| b1 | -2.2557e-07 | m |
| keta | -0.00829567 | 1/V |
| dwg | 2e-08 | m/V |
| dwb | -2e-08 | m/V^0.5 |
| pclm | 7.94153 | - |
| pdiblc1 | 0 | - |
| pdiblc2 | 0 | - |
| pdiblcb | -0.222044 | 1/V |
| pscbe1 | 5.43548e+09 | V/m |
| pscbe2 | 0.0798874 | m/V |
| rdsw | 5524.83 | ohm um |
| prwg | 38.037 | 1/V |
| prwb | 0.0750087 | 1/V^0.5 |
| rsh | 620.861 | ohm/sq |
| alpha0 | 0 | A m/V |
| alpha1 | 0 | A/V |
| beta0 | 0 | V |
| agidl | 0 | 1/ohm |
| bgidl | 2.31045e+09 | V/m |
| cgidl | 13.2877 | V^3 |
| egidl | 0.456506 | V |
| kt1 | -0.622591 | V |
| kt2 | -0.112937 | - |
| ute | -0.5 | - |
| ua1 | -4.71565e-10 | m/V |
| ub1 | 9.62256e-19 | (m/V)^2 |
| uc1 | -2.06079e-11 | m/V^2 |
| at | 69696.2 | m/s |
| cgso | 0 | F/m |
| cgdo | 0 | F/m |
| cgsl | 0 | F/m |
| cgdl | 0 | F/m |
| cf | 9.97338e-11 | F/m |
| voffcv | -0.0928213 | V |
| noff | 4 | - |
| moin | 12.7392 | - |
| cjs | 0.0003508 | F/m^2 |
| mjs | 0.353757 | - |
| pbs | 1.5 | V |
| cjsws | 1.96072e-10 | F/m |
| mjsws | 0.517971 | - |
| pbsws | 0.674985 | V |
| cjswgs | 1.96072e-10 | F/m |
| mjswgs | 0.517971 | - |
| pbswgs | 0.674985 | V |
| jss | 0.0125657 | A/m^2 |
| jsws | 0 | A/m |
| njs | 1.77414 | - |
| xtis | 10 | - |
| tpb | -0.005 | V/K |
| tcj | -0.01 | 1/K |
| tpbsw | -0.00131929 | V/K |
| tcjsw | 0.00250542 | 1/K |
| tcjswg | 0.00250542 | 1/K |

toxe is held at the oxide stage's value, each follower at its leader's, and the dropped parameters at their start values.

### Time

| stage | seconds |
|---|---|
| read data | 0.5 |
| nominal stages | 0.0 |
| greedy search | 0.0 |
| last refit on every bias | 1087.2 |
| accuracy check | 0.1 |

