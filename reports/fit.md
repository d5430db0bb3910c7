# Model fit

This report was written by `luprox fit --device all --workers 8 --report reports/fit.md` at commit 42fd77e. The whole fit took 9321 s on 8 workers, the 2 devices side by side on 4 each.

Each device's model is BSIM4 v4.5 whose free parameters follow equation 6 of "TCAD-based Process-Aware HSPICE Model Parameter Extraction" (section 2). The nominal values come from a staged fit that starts at the BSIM4 defaults, and the indices from the greedy search of equations 13 to 15. The objective is equation 8: the sum over quantities of the mean squared relative error over training points and bias points, plus the bound penalty and the ridge. Every quantity is compared at the device terminals, with the inner nodes behind the outer diffusion resistors solved, and the admittances at the decks' 1 MHz.

## sky130_fd_pr__nfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 0.683 | 1.649 | 64804 | 92 | 17201 | 37 |
| gm | 1.163 | 2.475 | 61758 | 3138 | 16249 | 989 |
| gds | 1.060 | 2.416 | 64896 | 0 | 17238 | 0 |
| cg | 0.332 | 0.532 | 4992 | 0 | 1326 | 0 |
| cd | 0.673 | 1.030 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 0 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 0.722 | 2.637 | 128 |
| unseen | 2.093 | 6.136 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 0.773 (+0.00) | 0.926 (-0.07) | 0.861 (+0.05) | 0.489 (+0.01) |
| gm | 2.609 (-0.07) | 1.259 (-0.08) | 0.887 (+0.06) | 0.605 (+0.00) |
| gds | 1.000 (+0.11) | 1.415 (-0.07) | 1.358 (-0.09) | 0.838 (-0.03) |
| cg | 0.348 (+0.02) | 0.300 (-0.14) | 0.493 (+0.08) | 0.273 (+0.03) |
| cd | 0.867 (+0.03) | none | none | 0.392 (-0.06) |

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
| body effect | 8 | 304 | 4 | 0.069254 | 0.0028137 | 0.1 | k1 0.5408, k2 -0.05896, uc 9.324e-11 | none | none |
| overlaps | 8 | 312 | 2 | 0.092018 | 0.0050214 | 0.1 | dlc 2.854e-08, cgso 2.686e-10 | none | none |
| threshold and mobility with lint | 8 | 304 | 5 | 0.081908 | 0.021162 | 0.1 | vth0 0.4752, u0 0.01818 | none | none |
| mobility degradation with lint | 8 | 304 | 37 | 0.021162 | 0.010636 | 0.4 | vth0 0.4633, u0 0.04478, ua 1.655e-09, ub 0 | ub | none |
| body effect with lint | 8 | 304 | 3 | 0.010636 | 0.0070982 | 0.1 | k1 0.4941, k2 -0.02113, uc 7.678e-11 | none | none |
| subthreshold | 8 | 406 | 3 | 4.9077 | 0.018525 | 0.1 | voff -0.3379, voffl 2.339e-08, nfactor 2.717 | none | none |
| series resistance | 8 | 1042 | 17 | 0.23199 | 0.21794 | 0.6 | rdsw 1242, prwg 6.718 | none | none |
| short channel and DIBL | 8 | 2068 | 35 | 0.94912 | 0.090429 | 1.8 | lpe0 1.927e-07, lpeb 2.298e-10, dvt0 2.436, dsub 3, eta0 0, etab 0.1516, cdsc 0, cdscd 0.001298 | dsub, eta0, cdsc | none |
| saturation | 8 | 5108 | 26 | 0.075156 | 0.06216 | 5.4 | vsat 1.251e+05, a0 3.217, ags -1, keta 0.01336 | ags, a2 | none |
| output resistance | 8 | 6948 | 18 | 1.181 | 0.10186 | 5.9 | pclm 0.08295, pdiblc1 0.05827, pdiblc2 0.06049, pdiblcb -0.164, drout 0.6419, pscbe1 1.316e+10, pscbe2 0.1622 | alpha0, alpha1, beta0 | alpha0, alpha1, beta0 |
| temperature | 8 | 8463 | 41 | 0.1963 | 0.12477 | 5.5 | kt1 -0.2338, kt2 -0.04238, ute -2.946, ua1 -1e-08, ub1 9.687e-18, uc1 6.55e-10, at 0 | ua1, at | none |
| charges | 8 | 8838 | 8 | 0.14774 | 0.13937 | 1.7 | dlc 1.858e-08, cgso 1.906e-10, cgbo 1.202e-10, voffcv -0.1972, noff 3.369, moin 15.85 | none | none |
| junctions | 8 | 9350 | 89 | 1.242 | 0.13641 | 17.3 | cjs 0.0009767, mjs 0.9, pbs 1.463, cjsws 1.316e-10, mjsws 0.6625, pbsws 1.214, jss 0.0354, njs 1.918 | mjs | none |
| junction temperature | 8 | 9290 | 2 | 0.12298 | 0.12259 | 0.6 | tpb -0.001026, tcj 0.002139, tcjsw -0.001922, xtis 6.516 | none | none |
| all free parameters | 128 | 36638 | 122 | 0.15874 | 0.015474 | 772.1 | dlc 1.164e-08, dwc -9.272e-10, vth0 0.5047, k1 0.7873, k2 -0.1189, lpe0 5.544e-08, lpeb -4.701e-08, dvt0 0, dsub 0.02257, drout 0.1544, voff -0.1726, voffl 1.146e-09, nfactor 2.343, cdscd 0.00163, u0 0.03779, ua 8.965e-10, uc 7.703e-12, ud 0, vsat 1.615e+05, a0 1.349, a2 0.4587, keta 0.02034, pclm 0.1829, pdiblc1 0.003663, pdiblc2 0.02032, pdiblcb -0.4835, rdsw 4614, prwg 50, rsh 121.8, kt1 -0.2347, kt2 -0.0299, ute -1.435, ua1 -7.397e-10, ub1 2.91e-18, uc1 4.734e-10, at 4.778e+04, cgso 1.523e-10, cgbo 0, voffcv -0.1754, noff 3.189, moin 12.25, cjs 0.001228, pbs 0.9656, cjsws 1.154e-10, mjsws 0.2563, pbsws 0.8504, jss 0.004982, njs 1.274, xtis 1, tpb -0.0009792, tcj 0.001233, tcjsw -0.001251 | dvt0, eta0, cdsc, ub, ud, ags, prwg, alpha0, alpha1, beta0, cgbo, mjs, xtis | etab, pscbe1, pscbe2, alpha0, alpha1, beta0 |

### Chosen indices

The search starts at an objective of 0.015474 on its subset of the biases.

| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | refit iterations | kept | candidates left out as copies | seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | dsub | length | 0.0142638 | 0.0143501 | 0.00457253 | 7.26 | 263 | yes | 8 | 1398.7 |
| 2 | kt1 | length | 0.0042681 | 0.00426658 | 0.00382899 | 6.69 | 131 | yes | 8 | 604.5 |
| 3 | nfactor | length | 0.00361552 | 0.00361445 | 0.00324488 | 5.60 | 96 | yes | 8 | 530.3 |
| 4 | cdscd | length | 0.00313741 | 0.00313843 | 0.00283673 | 3.28 | 103 | yes | 8 | 516.1 |
| 5 | etab | length | 0.00269759 | 0.00269509 | 0.00139485 | 4.99 | 116 | yes | 8 | 551.3 |
| 6 | prwg | length | 0.00132523 | 0.00132466 | 0.00122507 | 5.03 | 25 | yes | 8 | 155.8 |
| 7 | lpe0 | length | 0.00118775 | 0.00118778 | 0.000726983 | 3.04 | 307 | yes | 8 | 1619.0 |
| 8 | pclm | length | 0.000700869 | 0.000700819 | 0.000589241 | 3.60 | 27 | yes | 8 | 146.2 |
| 9 | rsh | threshold | 0.00057972 | 0.000579735 | 0.000574879 | 1.61 | 41 | yes | 8 | 248.9 |
| 10 | at | length | 0.000567789 | 0.000567435 | 0.0005658 | 1.29 | 13 | yes | 8 | 86.6 |
| 11 | lpeb | length | 0.000558943 | 0.000558923 | 0.000454788 | 1.22 | 77 | yes | 8 | 444.6 |
| 12 | noff | length | 0.000449633 | 0.000449674 | 0.000409754 | 1.12 | 75 | yes | 8 | 526.9 |
| 13 | voffcv | length | 0.00040712 | 0.000406858 | not run | 0.71 | - | no | 8 | 4.3 |

After the last refit on every bias (20 iterations, converged) the objective is 0.000355579.

The gain is that of the index fitted alone, with every other value held. A step is kept when that gain is at least 1% of the objective, and the search stops at the first that is not or after 16 indices. A candidate whose three columns are zero, or lie within a relative residual of 1e-6 of the span of the chosen terms' and the earlier candidates' columns, is left out of its step.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | 0.0748055 | -0.000269454 | 0.000190873 | V |
| dsub | length | -0.252761 | 0.18679 | -0.0623337 | - |
| kt1 | length | -0.00913552 | 0.00430229 | 0.00280118 | V |
| nfactor | length | -0.0307379 | 0.355989 | -0.132142 | - |
| cdscd | length | 0.000215443 | -8.25715e-05 | 0.000263821 | F/(V m^2) |
| etab | length | 0.0417475 | -0.05405 | 0.0279438 | 1/V |
| prwg | length | 1.52776 | 0.977942 | 0.410535 | 1/V |
| lpe0 | length | 2.11846e-08 | 1.14308e-08 | -6.36616e-09 | m |
| pclm | length | 0.0258431 | 0.0123497 | 0.0112124 | - |
| rsh | threshold | -3.53237 | -0.0840298 | -2.73454 | ohm/sq |
| at | length | -14224.3 | -3978.34 | 4730.86 | m/s |
| lpeb | length | -2.27884e-08 | 2.3957e-09 | 1.5099e-09 | m |
| noff | length | -0.308741 | 0.0279035 | 0.123953 | - |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| toxe | 4.11191e-09 | m |
| lint | 2.85444e-08 | m |
| wint | 0 | m |
| dlc | 6.82117e-09 | m |
| dwc | 1.75488e-08 | m |
| vth0 | 0.0499025 | V |
| k1 | 0.819913 | V^0.5 |
| k2 | -0.0778747 | - |
| k3 | 80 | - |
| k3b | 0 | 1/V |
| w0 | 2.5e-06 | m |
| lpe0 | 3.2704e-07 | m |
| lpeb | -3.11934e-08 | m |
| dvt0 | 3.08426 | - |
| dsub | 0.498614 | - |
| drout | 0.866848 | - |
| eta0 | 0.062044 | - |
| etab | -0.0295455 | 1/V |
| voff | -0.133721 | V |
| voffl | -3.23069e-09 | V m |
| nfactor | 2.28391 | - |
| cdsc | 4.95367e-05 | F/m^2 |
| cdscd | 0.0014698 | F/(V m^2) |
| u0 | 0.0192484 | m^2/(V s) |
| ua | -1.44522e-09 | m/V |
| ub | 2.42142e-18 | (m/V)^2 |
| uc | 1.06557e-10 | m/V^2 |
| ud | 4.78641e+15 | m^-2 |
| vsat | 171198 | m/s |
| a0 | 1.21818 | - |
| ags | 0.0144733 | 1/V |
| a2 | 0.423216 | - |
| keta | -0.0269876 | 1/V |
| pclm | 0.160269 | - |
| pdiblc1 | 0.722472 | - |
| pdiblc2 | 0 | - |
| pdiblcb | -0.0904486 | 1/V |
| pscbe1 | 1.31592e+10 | V/m |
| pscbe2 | 1 | m/V |
| rdsw | 299.908 | ohm um |
| prwg | 2.21689 | 1/V |
| rsh | 114.702 | ohm/sq |
| alpha0 | 0 | A m/V |
| alpha1 | 0 | A/V |
| beta0 | 0 | V |
| kt1 | -0.244659 | V |
| kt2 | -0.0296 | - |
| ute | -1.36031 | - |
| ua1 | 1.72463e-10 | m/V |
| ub1 | 3.21705e-19 | (m/V)^2 |
| uc1 | 1.12158e-10 | m/V^2 |
| at | 44728.3 | m/s |
| cgso | 1.63993e-10 | F/m |
| cgdo | 1.63993e-10 | F/m |
| cgbo | 0 | F/m |
| cf | 1.00855e-10 | F/m |
| voffcv | -0.168718 | V |
| noff | 3.24871 | - |
| moin | 9.13044 | - |
| cjs | 0.00176211 | F/m^2 |
| mjs | 0.9 | - |
| pbs | 1.20962 | V |
| cjsws | 6.03311e-11 | F/m |
| mjsws | 0.05 | - |
| pbsws | 1.5 | V |
| cjswgs | 6.03311e-11 | F/m |
| mjswgs | 0.05 | - |
| pbswgs | 1.5 | V |
| jss | 0.00464729 | A/m^2 |
| jsws | 0 | A/m |
| njs | 1.29002 | - |
| xtis | 1.86207 | - |
| tpb | -0.00111969 | V/K |
| tcj | 0.000803087 | 1/K |
| tcjsw | -0.00218424 | 1/K |

toxe is held at the oxide stage's value, each follower at its leader's, and the dropped parameters at their start values.

### Time

| stage | seconds |
|---|---|
| read data | 0.6 |
| nominal stages | 815.2 |
| greedy search | 6833.3 |
| last refit on every bias | 558.3 |
| accuracy check | 0.3 |

## sky130_fd_pr__pfet_01v8

### Accuracy

Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor are left out and counted.

| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |
|---|---|---|---|---|---|---|
| id | 10.317 | 17.489 | 64836 | 60 | 17212 | 26 |
| gm | 21.979 | 26.204 | 62075 | 2821 | 16222 | 1016 |
| gds | 18.994 | 25.827 | 64896 | 0 | 17238 | 0 |
| cg | 3.754 | 5.161 | 4992 | 0 | 1326 | 0 |
| cd | 3.482 | 3.578 | 3328 | 0 | 884 | 0 |

The training set holds 128 points and the unseen set 34. The model does not solve at 0 training and 0 unseen bias groups, which the figures leave out.

Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the points, in percent:

| set | RMS | worst | points |
|---|---|---|---|
| training | 7.191 | 23.479 | 128 |
| unseen | 8.222 | 20.109 | 34 |

Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:

| quantity | Vgs below 0.3 V | Vgs 0.3 to 0.6 V | Vgs 0.6 to 0.9 V | Vgs from 0.9 V |
|---|---|---|---|---|
| id | 15.462 (-6.68) | 15.015 (-6.72) | 11.384 (-0.81) | 5.305 (-0.21) |
| gm | 56.571 (-19.58) | 19.890 (-7.22) | 11.476 (+0.75) | 5.860 (-0.06) |
| gds | 31.213 (-17.04) | 24.242 (-10.58) | 18.191 (-4.40) | 11.367 (-0.33) |
| cg | 4.632 (+0.41) | 5.888 (-1.88) | 4.715 (-0.79) | 1.946 (+1.08) |
| cd | 2.201 (+0.15) | none | none | 4.405 (-1.17) |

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

rsh and rdsw start from the linear-region resistance (Vgs 1.8 V, Vds 0.05 V) as a line in length over 52 points within 30 C of 25 C: 1815.1 ohm at L = 2 lint = 55.6 nm, half of it on the two outer resistors (rsh 453.8 ohm a square) and half on rdsw (907.6 ohm um). The vth0 term on the threshold deviation starts at the shift that defines the deviation (a1 = -0.076 V).

Each stage frees its own parameters, which join the free list there, and the objective before and after gives the residual they removed on the stage's data. Every stage ran until Ceres reported convergence. A parameter without effect on a stage's data at its start is held there and named.

| stage | points | rows | iterations | objective before | after | seconds | parameters moved | at a bound | held without effect |
|---|---|---|---|---|---|---|---|---|---|
| threshold and mobility | 8 | 112 | 5 | 1.524 | 0.028818 | 0.0 | vth0 -0.5343, u0 0.009935 | none | none |
| mobility degradation | 8 | 112 | 33 | 0.028818 | 0.022788 | 0.2 | vth0 -0.5206, u0 0.003395, ua -2e-09, ub 2.114e-18 | ua | none |
| body effect | 8 | 288 | 3 | 0.067062 | 0.020419 | 0.0 | k1 0.5424, k2 -0.06085, uc 4.65e-11 | none | none |
| overlaps | 8 | 312 | 2 | 0.050635 | 0.010238 | 0.1 | dlc 2.778e-08, cgso 1.002e-10, cgsl 9.405e-11 | none | none |
| threshold and mobility with lint | 8 | 288 | 5 | 0.085821 | 0.033338 | 0.1 | vth0 -0.5458, u0 0.002981 | none | none |
| mobility degradation with lint | 8 | 288 | 4 | 0.033338 | 0.029053 | 0.1 | vth0 -0.5309, u0 0.002405, ub 1.85e-18 | ua | none |
| body effect with lint | 8 | 288 | 4 | 0.029053 | 0.020145 | 0.1 | k1 0.488, k2 -0.00249, uc 4.005e-11 | none | none |
| subthreshold | 8 | 450 | 56 | 22.205 | 0.37677 | 0.7 | voff -0.2613, nfactor 5 | nfactor | none |
| series resistance | 8 | 1044 | 30 | 1.1643 | 1.1589 | 0.9 | rdsw 195.4, prwg 0, prwb 2.236 | prwg | none |
| short channel and DIBL | 8 | 2746 | 58 | 1.4878 | 0.54193 | 10.5 | lpe0 2.376e-07, dvt0 1.45, dvt1 0.4369, dvt2 -0.007358, dsub 1.211, eta0 1, etab 0.02509, cdsc 0.01, cdscb 0.0009765 | eta0, cdsc, cit | none |
| saturation | 8 | 5626 | 66 | 0.45236 | 0.32265 | 10.7 | vsat 3e+05, a0 5.069, ags 9.8, b0 -5e-07, keta -0.05827 | vsat, a2, b0 | b1 |
| output resistance | 8 | 7226 | 72 | 0.3335 | 0.29738 | 15.0 | pclm 2.607, pdiblc1 10, pdiblc2 0, pdiblcb -0.08053, drout 1.364, pscbe1 3.976e+08, pscbe2 0.0001155 | pdiblc1, pdiblc2, alpha0, alpha1, beta0 | alpha0, alpha1, beta0 |
| temperature | 8 | 8934 | 26 | 8.2384 | 0.24054 | 6.3 | kt1 -0.7254, kt2 -0.1044, ute -0.5, ua1 -3.168e-10, ub1 1.843e-18, uc1 1.549e-10, at 0 | ute, at | none |
| charges | 8 | 9507 | 36 | 0.24599 | 0.23146 | 6.1 | dlc 6.197e-09, cgso 6.93e-11, cgsl 0, voffcv -0.2218, noff 2.858, moin 30 | cgsl, moin | none |
| junctions | 8 | 10025 | 35 | 2.4996 | 0.23809 | 22.6 | cjs 0.0004929, mjs 0.9, pbs 1.224, cjsws 1.462e-10, mjsws 0.9, pbsws 1.497, jss 1e-09, njs 0.9889, agidl 0, bgidl 2.31e+09, cgidl 13.29, egidl 0.458 | mjs, mjsws, jss, agidl | none |
| junction temperature | 8 | 9762 | 2 | 0.25735 | 0.25729 | 1.0 | tpb 0.00163, tcj -0.005943, tpbsw -0.002911, tcjsw 0.002263, xtis 1 | xtis | none |
| all free parameters | 128 | 36654 | 156 | 94.004 | 0.22413 | 894.7 | dlc -1.263e-08, dwc 5e-08, vth0 -0.8756, k1 0.9607, k2 -0.2351, lpe0 -5e-08, dvt0 0, dvt1 0.3963, dvt2 0.5455, dsub 0.008332, drout 1.092, eta0 0, etab 5, voff -0.3355, nfactor 0.1, cdsc 0.005612, cdscb -0.01, u0 0.002114, ub 1.495e-18, uc -9.681e-12, ud 0, a0 0, ags -1, b0 -1.614e-07, b1 -1.128e-06, keta 0.02914, dwg 2e-08, dwb -2e-08, pclm 0.7733, pdiblc1 0, pdiblcb -2.289, pscbe1 0, pscbe2 0, rdsw 833.8, prwb 1.469, rsh 396.4, kt1 -0.6482, kt2 -0.1109, ua1 -6.995e-10, ub1 1.29e-18, uc1 -4.832e-11, cgso 0, cgsl 7.655e-12, voffcv -0.117, noff 4, moin 8.639, cjs 0.0009011, mjs 0.5271, pbs 1.435, cjsws 1.261e-10, pbsws 1.5, njs 0.8, tpb 0.005, tcj -0.0008478, tpbsw -0.005, tcjsw 0.001378 | ngate, dwc, lpe0, dvt0, eta0, etab, nfactor, cdscb, cit, ua, ud, vsat, a0, ags, a2, dwg, dwb, pdiblc1, pdiblc2, pscbe1, pscbe2, prwg, alpha0, alpha1, beta0, agidl, ute, at, cgso, noff, mjsws, pbsws, jss, njs, xtis, tpb, tpbsw | ngate, alpha0, alpha1, beta0, agidl, bgidl, cgidl, egidl |

### Chosen indices

The search starts at an objective of 0.224128 on its subset of the biases.

| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | refit iterations | kept | candidates left out as copies | seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | dsub | length | 0.20598 | 0.206435 | 0.146843 | 7.89 | 154 | yes | 32 | 884.1 |
| 2 | k1 | length | 0.137784 | 0.138013 | 0.121435 | 6.01 | 108 | yes | 32 | 610.5 |
| 3 | voff | length | 0.116035 | 0.116387 | 0.102822 | 4.16 | 58 | yes | 32 | 296.1 |
| 4 | dvt2 | threshold | 0.0996224 | 0.100285 | 0.0945545 | 2.47 | 143 | yes | 32 | 739.0 |
| 5 | voff | threshold | 0.0932457 | 0.0933242 | 0.0912829 | 1.30 | 62 | yes | 32 | 307.5 |
| 6 | kt1 | length | 0.0902073 | 0.0902013 | 0.0897222 | 1.18 | 58 | yes | 32 | 340.5 |
| 7 | cdscb | threshold | 0.0886736 | 0.088659 | 0.0867618 | 1.18 | 125 | yes | 32 | 660.0 |
| 8 | prwg | length | 0.0859006 | 0.0858684 | 0.085435 | 1.03 | 63 | yes | 32 | 370.1 |
| 9 | kt2 | length | 0.0845976 | 0.0846391 | not run | 0.93 | - | no | 32 | 7.4 |

After the last refit on every bias (143 iterations, converged) the objective is 0.0978181.

The gain is that of the index fitted alone, with every other value held. A step is kept when that gain is at least 1% of the objective, and the search stops at the first that is not or after 16 indices. A candidate whose three columns are zero, or lie within a relative residual of 1e-6 of the span of the chosen terms' and the earlier candidates' columns, is left out of its step.

### Coefficients

Coefficients are per unit of normalised deviation, in the parameter's unit.

| parameter | deviation | a1 | a2 | a3 | unit |
|---|---|---|---|---|---|
| vth0 | threshold | -0.0762932 | -0.0100998 | 0.00565999 | V |
| dsub | length | 0.00398024 | 0.00941334 | 0.00780701 | - |
| k1 | length | 0.0911665 | -0.0115801 | -0.0275282 | V^0.5 |
| voff | length | 0.0164934 | 0.00873671 | 0.017694 | V |
| dvt2 | threshold | 0.144485 | -0.153049 | -0.139253 | 1/V |
| voff | threshold | 0.000180296 | -0.0175233 | 0.00862356 | V |
| kt1 | length | 0.0444204 | -0.025058 | -0.0292408 | V |
| cdscb | threshold | -0.000156053 | -0.000205808 | 0.000387757 | F/(V m^2) |
| prwg | length | 8.34667 | -0.136599 | -5.6631 | 1/V |

### Nominal values of the free parameters

| parameter | value | unit |
|---|---|---|
| toxe | 4.32942e-09 | m |
| ngate | 0 | cm^-3 |
| lint | 2.77815e-08 | m |
| wint | 0 | m |
| dlc | -8.52886e-09 | m |
| dwc | 3.22505e-08 | m |
| vth0 | -0.77903 | V |
| k1 | 0.772895 | V^0.5 |
| k2 | -0.176538 | - |
| k3 | 80 | - |
| k3b | 0 | 1/V |
| w0 | 2.5e-06 | m |
| lpe0 | -2.99428e-08 | m |
| dvt0 | 0 | - |
| dvt1 | 0.182346 | - |
| dvt2 | 0.541575 | 1/V |
| dsub | 0.0100746 | - |
| drout | 1.09151 | - |
| eta0 | 0 | - |
| etab | 5 | 1/V |
| voff | -0.361382 | V |
| nfactor | 0.690163 | - |
| cdsc | 0.000676998 | F/m^2 |
| cdscb | -3.72313e-05 | F/(V m^2) |
| cit | 0 | F/m^2 |
| u0 | 0.002229 | m^2/(V s) |
| ua | -2e-09 | m/V |
| ub | 1.64711e-18 | (m/V)^2 |
| uc | 1.69513e-11 | m/V^2 |
| ud | 0 | m^-2 |
| vsat | 251324 | m/s |
| a0 | 0 | - |
| ags | -1 | 1/V |
| a2 | 1 | - |
| b0 | -1.17499e-07 | m |
| b1 | -1.17392e-06 | m |
| keta | 0.0646218 | 1/V |
| dwg | 2e-08 | m/V |
| dwb | -2e-08 | m/V^0.5 |
| pclm | 50 | - |
| pdiblc1 | 0 | - |
| pdiblc2 | 0 | - |
| pdiblcb | -2.28877 | 1/V |
| pscbe1 | 0 | V/m |
| pscbe2 | 0 | m/V |
| rdsw | 5468.75 | ohm um |
| prwg | 12.7675 | 1/V |
| prwb | 0.0753997 | 1/V^0.5 |
| rsh | 540.251 | ohm/sq |
| alpha0 | 0 | A m/V |
| alpha1 | 0 | A/V |
| beta0 | 0 | V |
| agidl | 0 | 1/ohm |
| bgidl | 2.31038e+09 | V/m |
| cgidl | 13.2879 | V^3 |
| egidl | 0.457957 | V |
| kt1 | -0.611609 | V |
| kt2 | -0.10729 | - |
| ute | -0.773527 | - |
| ua1 | -9.51266e-10 | m/V |
| ub1 | 1.42427e-18 | (m/V)^2 |
| uc1 | -2.21342e-11 | m/V^2 |
| at | 300000 | m/s |
| cgso | 3.32969e-11 | F/m |
| cgdo | 3.32969e-11 | F/m |
| cgsl | 0 | F/m |
| cgdl | 0 | F/m |
| cf | 9.97338e-11 | F/m |
| voffcv | -0.0977213 | V |
| noff | 4 | - |
| moin | 18.5722 | - |
| cjs | 0.00088164 | F/m^2 |
| mjs | 0.216807 | - |
| pbs | 0.687871 | V |
| cjsws | 1.30646e-10 | F/m |
| mjsws | 0.9 | - |
| pbsws | 0.702816 | V |
| cjswgs | 1.30646e-10 | F/m |
| mjswgs | 0.9 | - |
| pbswgs | 0.702816 | V |
| jss | 0.0104769 | A/m^2 |
| jsws | 0 | A/m |
| njs | 1.72805 | - |
| xtis | 9.7942 | - |
| tpb | 0.00258766 | V/K |
| tcj | 0.000808383 | 1/K |
| tpbsw | 0.00042104 | V/K |
| tcjsw | 0.000441786 | 1/K |
| tcjswg | 0.000441786 | 1/K |

toxe is held at the oxide stage's value, each follower at its leader's, and the dropped parameters at their start values.

### Time

| stage | seconds |
|---|---|
| read data | 0.6 |
| nominal stages | 972.4 |
| greedy search | 4215.3 |
| last refit on every bias | 4132.6 |
| accuracy check | 0.3 |

