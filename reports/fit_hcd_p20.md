# Fit hcd_p20: make fit of 2026-12-21 at commit 685cba9

## Data

| mechanism | run | file | rows | flags |
|---|---|---|---|---|
| HCD | noise-free | `build/fit/synthetic/hcd_p20/hcd_noise_free.csv` | 99 | 0 |
| HCD | sigma 0.03, seed 1 | `build/fit/synthetic/hcd_p20/hcd_seed1.csv` | 99 | 0 |

No row is flagged.

## Recovered against true

The data were made from the case's parameters on each row's own Vth and VDSAT, once noise-free and once with multiplicative noise exp(sigma N(0, 1)) drawn by numpy's default_rng(1), and refitted by the path real data take. Noise-free data must recover every fitted parameter to 1e-6 relative; noisy data must put each true value within 3 standard errors (z).

| mechanism | parameter | true | noise-free fit | relative error | noisy fit | stderr | z |
|---|---|---|---|---|---|---|---|
| HCD | B | 2 | 2 | 0 | 1.97557 | 0.025 | 0.969 |
| HCD | P1 | 0.02 | 0.02 | 6.1e-15 | 0.0203094 | 0.00037 | 0.834 |
| HCD | n1 | 0.5 | 0.5 | 3.3e-16 | 0.499995 | 0.0012 | 0.00368 |
| HCD | P2 | 0.03 | 0.03 | 6.2e-15 | 0.0308289 | 0.0014 | 0.605 |
| HCD | n2 | 0.1 | 0.1 | 1.2e-15 | 0.0952707 | 0.007 | 0.677 |
| HCD | S | -2 | -2 | 1.8e-15 | -1.90621 | 0.13 | 0.716 |

The second slope, as the case file expects it and as the fits settled it:

| mechanism | run | case file | slopes fitted | decided by | S |
|---|---|---|---|---|---|
| HCD | noise-free | reached | 2 | the nested-model test | fitted |
| HCD | sigma 0.03, seed 1 | reached | 2 | the nested-model test | fitted |

Every check passes: the recoveries above, the mechanism pick, and the number of slopes the case's data reach.

## HCD, noise-free

We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = 0.001 held) to the 99 rows at each P. Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is the same at every size of shift.

| P | mechanism | slopes | decided by | reduced chi-square | pick |
|---|---|---|---|---|---|
| 1 | field-driven | 1 | identifiability | 2.749 |  |
| 2 | EES | 1 | identifiability | 2.474 |  |
| 20 | MVHR | 2 | nested test | 3.149e-29 | yes |

The pick, P = 20 (MVHR), has the least reduced chi-square, 7.86e+28 times below the next, taken before the nested-model test, which runs on the pick alone (99 bootstrap draws, level 0.01).

| parameter | value | stderr | status |
|---|---|---|---|
| a | 0.001 | - | held |
| P | 20 | - | held |
| P1 | 0.02 | 7.8e-17 | fitted |
| n1 | 0.5 | 2.6e-16 | fitted |
| B | 2 | 5.4e-15 | fitted |
| P2 | 0.03 | 2.7e-16 | fitted |
| n2 | 0.1 | 1.4e-15 | fitted |
| S | -2 | 3e-14 | fitted |

The two-slope fit (S fitted, as the rows reach a decade past the knee) put the knee at 2.756 V^20 s. Its reduced chi-square is 3.149e-29, the one-slope fit's 0.18.

Decided by the nested-model test: F = 1.829e+29 on 3 added parameters; 0 of 99 bootstrap draws reached it (p = 0.01, level 0.01): the second slope is kept.

Sensitivity to S: the fitted shift at the data's largest AGE moves -8.58 % with S at 0.5 times its value, +7.07 % with S at 2 times its value, the other parameters refitted.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

HCD P = 20, two slopes, as fitted (the centre of the rows' AGE at 0.04744):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 2 | 5.4e-15 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.4361725 | 1.5e-15 |
| n1 | slope 1's exponent | 0.5 | 2.6e-16 |
| ln_knee | ln of the knee's AGE over the centre's | 4.0619617 | 1.7e-14 |
| n2 | slope 2's exponent | 0.1 | 1.4e-15 |
| S | Eq. 11's shape factor | -2 | 3e-14 |

HCD P = 20, one slope, as fitted (the centre of the rows' AGE at 0.0427):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.9110139 | 0.42 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.7802583 | 0.043 |
| n1 | slope 1's exponent | 0.41017462 | 0.0079 |

Correlations above 0.9 between fitted parameters:

- HCD P = 20, two slopes: ln_knee and n2 -0.9367
- HCD P = 20, one slope: none above 0.9

The largest |ln residual| of the 99 rows is 6.2e-15.

## HCD, sigma 0.03, seed 1

We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = 0.001 held) to the 99 rows at each P. Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is the same at every size of shift.

| P | mechanism | slopes | decided by | reduced chi-square | pick |
|---|---|---|---|---|---|
| 1 | field-driven | 1 | identifiability | 2.747 |  |
| 2 | EES | 1 | identifiability | 2.473 |  |
| 20 | MVHR | 2 | nested test | 0.0006824 | yes |

The pick, P = 20 (MVHR), has the least reduced chi-square, 3.62e+03 times below the next, taken before the nested-model test, which runs on the pick alone (99 bootstrap draws, level 0.01).

| parameter | value | stderr | status |
|---|---|---|---|
| a | 0.001 | - | held |
| P | 20 | - | held |
| P1 | 0.02030937663 | 0.00037 | fitted |
| n1 | 0.4999954735 | 0.0012 | fitted |
| B | 1.975572135 | 0.025 | fitted |
| P2 | 0.03082892452 | 0.0014 | fitted |
| n2 | 0.09527066034 | 0.007 | fitted |
| S | -1.90620693 | 0.13 | fitted |

The two-slope fit (S fitted, as the rows reach a decade past the knee) put the knee at 2.805 V^20 s. Its reduced chi-square is 0.0006824, the one-slope fit's 0.1807.

Decided by the nested-model test: F = 8444 on 3 added parameters; 0 of 99 bootstrap draws reached it (p = 0.01, level 0.01): the second slope is kept.

Sensitivity to S: the fitted shift at the data's largest AGE moves -8.3 % with S at 0.5 times its value, +7.57 % with S at 2 times its value, the other parameters refitted.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

HCD P = 20, two slopes, as fitted (the centre of the rows' AGE at 0.04609):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.9755721 | 0.025 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.4352713 | 0.007 |
| n1 | slope 1's exponent | 0.49999547 | 0.0012 |
| ln_knee | ln of the knee's AGE over the centre's | 4.1084709 | 0.082 |
| n2 | slope 2's exponent | 0.09527066 | 0.007 |
| S | Eq. 11's shape factor | -1.9062069 | 0.13 |

HCD P = 20, one slope, as fitted (the centre of the rows' AGE at 0.04114):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.8797498 | 0.42 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.7825898 | 0.043 |
| n1 | slope 1's exponent | 0.40968604 | 0.0079 |

Correlations above 0.9 between fitted parameters:

- HCD P = 20, two slopes: ln_knee and n2 -0.9416
- HCD P = 20, one slope: none above 0.9

## Residuals

Figure: `fit_hcd_p20_residuals.png`, from the run make fit of 2026-12-21 at commit 685cba9.

![ln residuals](fit_hcd_p20_residuals.png)

### HCD, sigma 0.03, seed 1

| line | VGS V | VDS V | T C | t s | Vth V | VDSAT V | dVth V | fitted V | ln residual |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 1.4 | 1.2 | 25 | 1 | 0.7744 | 0.2778 | 1.477e-05 | 1.468e-05 | -0.00622 |
| 3 | 1.4 | 1.2 | 25 | 3.162 | 0.7744 | 0.2778 | 2.664e-05 | 2.61e-05 | -0.0205 |
| 4 | 1.4 | 1.2 | 25 | 10 | 0.7744 | 0.2778 | 4.668e-05 | 4.641e-05 | -0.00578 |
| 5 | 1.4 | 1.2 | 25 | 31.62 | 0.7744 | 0.2778 | 7.904e-05 | 8.253e-05 | +0.0432 |
| 6 | 1.4 | 1.2 | 25 | 100 | 0.7744 | 0.2778 | 0.0001502 | 0.0001468 | -0.0231 |
| 7 | 1.4 | 1.2 | 25 | 316.2 | 0.7744 | 0.2778 | 0.0002634 | 0.0002609 | -0.00934 |
| 8 | 1.4 | 1.2 | 25 | 1000 | 0.7744 | 0.2778 | 0.0004546 | 0.0004638 | +0.0201 |
| 9 | 1.4 | 1.2 | 25 | 3162 | 0.7744 | 0.2778 | 0.0008353 | 0.0008239 | -0.0137 |
| 10 | 1.4 | 1.2 | 25 | 1e+04 | 0.7744 | 0.2778 | 0.001473 | 0.001462 | -0.00755 |
| 11 | 1.4 | 1.2 | 25 | 3.162e+04 | 0.7744 | 0.2778 | 0.0026 | 0.002584 | -0.00619 |
| 12 | 1.4 | 1.2 | 25 | 1e+05 | 0.7744 | 0.2778 | 0.00453 | 0.004532 | +0.000401 |
| 13 | 1.4 | 1.5 | 25 | 1 | 0.7744 | 0.2776 | 2.004e-05 | 1.972e-05 | -0.0159 |
| 14 | 1.4 | 1.5 | 25 | 3.162 | 0.7744 | 0.2776 | 3.429e-05 | 3.507e-05 | +0.0226 |
| 15 | 1.4 | 1.5 | 25 | 10 | 0.7744 | 0.2776 | 6.203e-05 | 6.236e-05 | +0.00535 |
| 16 | 1.4 | 1.5 | 25 | 31.62 | 0.7744 | 0.2776 | 0.0001092 | 0.0001109 | +0.0149 |
| 17 | 1.4 | 1.5 | 25 | 100 | 0.7744 | 0.2776 | 0.0002007 | 0.0001972 | -0.0176 |
| 18 | 1.4 | 1.5 | 25 | 316.2 | 0.7744 | 0.2776 | 0.0003508 | 0.0003505 | -0.000842 |
| 19 | 1.4 | 1.5 | 25 | 1000 | 0.7744 | 0.2776 | 0.0006174 | 0.0006229 | +0.00899 |
| 20 | 1.4 | 1.5 | 25 | 3162 | 0.7744 | 0.2776 | 0.00108 | 0.001106 | +0.0234 |
| 21 | 1.4 | 1.5 | 25 | 1e+04 | 0.7744 | 0.2776 | 0.001945 | 0.001959 | +0.00714 |
| 22 | 1.4 | 1.5 | 25 | 3.162e+04 | 0.7744 | 0.2776 | 0.003459 | 0.003453 | -0.00181 |
| 23 | 1.4 | 1.5 | 25 | 1e+05 | 0.7744 | 0.2776 | 0.00598 | 0.00601 | +0.00502 |
| 24 | 1.4 | 1.8 | 25 | 1 | 0.7745 | 0.2774 | 2.764e-05 | 2.65e-05 | -0.042 |
| 25 | 1.4 | 1.8 | 25 | 3.162 | 0.7745 | 0.2774 | 4.873e-05 | 4.713e-05 | -0.0334 |
| 26 | 1.4 | 1.8 | 25 | 10 | 0.7745 | 0.2774 | 7.751e-05 | 8.381e-05 | +0.0781 |
| 27 | 1.4 | 1.8 | 25 | 31.62 | 0.7745 | 0.2774 | 0.0001413 | 0.000149 | +0.0534 |
| 28 | 1.4 | 1.8 | 25 | 100 | 0.7745 | 0.2774 | 0.0002644 | 0.000265 | +0.00196 |
| 29 | 1.4 | 1.8 | 25 | 316.2 | 0.7745 | 0.2774 | 0.0004666 | 0.000471 | +0.0093 |
| 30 | 1.4 | 1.8 | 25 | 1000 | 0.7745 | 0.2774 | 0.000845 | 0.0008366 | -0.00996 |
| 31 | 1.4 | 1.8 | 25 | 3162 | 0.7745 | 0.2774 | 0.0015 | 0.001484 | -0.0104 |
| 32 | 1.4 | 1.8 | 25 | 1e+04 | 0.7745 | 0.2774 | 0.002809 | 0.002624 | -0.0682 |
| 33 | 1.4 | 1.8 | 25 | 3.162e+04 | 0.7745 | 0.2774 | 0.004475 | 0.0046 | +0.0275 |
| 34 | 1.4 | 1.8 | 25 | 1e+05 | 0.7745 | 0.2774 | 0.007887 | 0.007915 | +0.00358 |
| 35 | 1.6 | 1.2 | 25 | 1 | 0.7757 | 0.317 | 0.0002354 | 0.0002224 | -0.0567 |
| 36 | 1.6 | 1.2 | 25 | 3.162 | 0.7757 | 0.317 | 0.0004014 | 0.0003954 | -0.0149 |
| 37 | 1.6 | 1.2 | 25 | 10 | 0.7757 | 0.317 | 0.0007137 | 0.0007026 | -0.0156 |
| 38 | 1.6 | 1.2 | 25 | 31.62 | 0.7757 | 0.317 | 0.001223 | 0.001247 | +0.0194 |
| 39 | 1.6 | 1.2 | 25 | 100 | 0.7757 | 0.317 | 0.002094 | 0.002208 | +0.0528 |
| 40 | 1.6 | 1.2 | 25 | 316.2 | 0.7757 | 0.317 | 0.003894 | 0.003883 | -0.00284 |
| 41 | 1.6 | 1.2 | 25 | 1000 | 0.7757 | 0.317 | 0.006752 | 0.006731 | -0.00307 |
| 42 | 1.6 | 1.2 | 25 | 3162 | 0.7757 | 0.317 | 0.01092 | 0.0113 | +0.0344 |
| 43 | 1.6 | 1.2 | 25 | 1e+04 | 0.7757 | 0.317 | 0.01758 | 0.01786 | +0.016 |
| 44 | 1.6 | 1.2 | 25 | 3.162e+04 | 0.7757 | 0.317 | 0.02583 | 0.02578 | -0.00213 |
| 45 | 1.6 | 1.2 | 25 | 1e+05 | 0.7757 | 0.317 | 0.03283 | 0.03369 | +0.0261 |
| 46 | 1.6 | 1.5 | 25 | 1 | 0.7758 | 0.3168 | 0.0002978 | 0.0002989 | +0.0038 |
| 47 | 1.6 | 1.5 | 25 | 3.162 | 0.7758 | 0.3168 | 0.0005324 | 0.0005313 | -0.00212 |
| 48 | 1.6 | 1.5 | 25 | 10 | 0.7758 | 0.3168 | 0.0009441 | 0.0009436 | -0.000543 |
| 49 | 1.6 | 1.5 | 25 | 31.62 | 0.7758 | 0.3168 | 0.001648 | 0.001673 | +0.0153 |
| 50 | 1.6 | 1.5 | 25 | 100 | 0.7758 | 0.3168 | 0.003009 | 0.002954 | -0.0186 |
| 51 | 1.6 | 1.5 | 25 | 316.2 | 0.7758 | 0.3168 | 0.005316 | 0.005165 | -0.029 |
| 52 | 1.6 | 1.5 | 25 | 1000 | 0.7758 | 0.3168 | 0.008957 | 0.008832 | -0.0141 |
| 53 | 1.6 | 1.5 | 25 | 3162 | 0.7758 | 0.3168 | 0.01418 | 0.01444 | +0.0179 |
| 54 | 1.6 | 1.5 | 25 | 1e+04 | 0.7758 | 0.3168 | 0.02248 | 0.02184 | -0.029 |
| 55 | 1.6 | 1.5 | 25 | 3.162e+04 | 0.7758 | 0.3168 | 0.02962 | 0.02992 | +0.01 |
| 56 | 1.6 | 1.5 | 25 | 1e+05 | 0.7758 | 0.3168 | 0.03855 | 0.03745 | -0.029 |
| 57 | 1.6 | 1.8 | 25 | 1 | 0.7758 | 0.3166 | 0.0003901 | 0.0004017 | +0.0293 |
| 58 | 1.6 | 1.8 | 25 | 3.162 | 0.7758 | 0.3166 | 0.0007359 | 0.0007138 | -0.0304 |
| 59 | 1.6 | 1.8 | 25 | 10 | 0.7758 | 0.3166 | 0.00127 | 0.001267 | -0.00271 |
| 60 | 1.6 | 1.8 | 25 | 31.62 | 0.7758 | 0.3166 | 0.002168 | 0.002242 | +0.0335 |
| 61 | 1.6 | 1.8 | 25 | 100 | 0.7758 | 0.3166 | 0.003926 | 0.003943 | +0.00441 |
| 62 | 1.6 | 1.8 | 25 | 316.2 | 0.7758 | 0.3166 | 0.006889 | 0.006831 | -0.00836 |
| 63 | 1.6 | 1.8 | 25 | 1000 | 0.7758 | 0.3166 | 0.01165 | 0.01146 | -0.017 |
| 64 | 1.6 | 1.8 | 25 | 3162 | 0.7758 | 0.3166 | 0.01772 | 0.01807 | +0.0197 |
| 65 | 1.6 | 1.8 | 25 | 1e+04 | 0.7758 | 0.3166 | 0.02536 | 0.026 | +0.025 |
| 66 | 1.6 | 1.8 | 25 | 3.162e+04 | 0.7758 | 0.3166 | 0.03427 | 0.0339 | -0.011 |
| 67 | 1.6 | 1.8 | 25 | 1e+05 | 0.7758 | 0.3166 | 0.04055 | 0.04099 | +0.0108 |
| 68 | 1.8 | 1.2 | 25 | 1 | 0.7771 | 0.3534 | 0.001854 | 0.001848 | -0.00301 |
| 69 | 1.8 | 1.2 | 25 | 3.162 | 0.7771 | 0.3534 | 0.003325 | 0.00326 | -0.0197 |
| 70 | 1.8 | 1.2 | 25 | 10 | 0.7771 | 0.3534 | 0.005402 | 0.005684 | +0.0508 |
| 71 | 1.8 | 1.2 | 25 | 31.62 | 0.7771 | 0.3534 | 0.009749 | 0.009663 | -0.00882 |
| 72 | 1.8 | 1.2 | 25 | 100 | 0.7771 | 0.3534 | 0.01626 | 0.01562 | -0.0404 |
| 73 | 1.8 | 1.2 | 25 | 316.2 | 0.7771 | 0.3534 | 0.02314 | 0.02324 | +0.00455 |
| 74 | 1.8 | 1.2 | 25 | 1000 | 0.7771 | 0.3534 | 0.03063 | 0.03129 | +0.0216 |
| 75 | 1.8 | 1.2 | 25 | 3162 | 0.7771 | 0.3534 | 0.03961 | 0.03868 | -0.0237 |
| 76 | 1.8 | 1.2 | 25 | 1e+04 | 0.7771 | 0.3534 | 0.04573 | 0.04531 | -0.00916 |
| 77 | 1.8 | 1.2 | 25 | 3.162e+04 | 0.7771 | 0.3534 | 0.05328 | 0.05165 | -0.031 |
| 78 | 1.8 | 1.2 | 25 | 1e+05 | 0.7771 | 0.3534 | 0.05803 | 0.05817 | +0.00234 |
| 79 | 1.8 | 1.5 | 25 | 1 | 0.7772 | 0.3531 | 0.002368 | 0.002476 | +0.0445 |
| 80 | 1.8 | 1.5 | 25 | 3.162 | 0.7772 | 0.3531 | 0.004338 | 0.004347 | +0.00203 |
| 81 | 1.8 | 1.5 | 25 | 10 | 0.7772 | 0.3531 | 0.007424 | 0.007499 | +0.0101 |
| 82 | 1.8 | 1.5 | 25 | 31.62 | 0.7772 | 0.3531 | 0.01284 | 0.01247 | -0.0289 |
| 83 | 1.8 | 1.5 | 25 | 100 | 0.7772 | 0.3531 | 0.01964 | 0.01939 | -0.0127 |
| 84 | 1.8 | 1.5 | 25 | 316.2 | 0.7772 | 0.3531 | 0.02626 | 0.02742 | +0.0433 |
| 85 | 1.8 | 1.5 | 25 | 1000 | 0.7772 | 0.3531 | 0.03406 | 0.0352 | +0.0328 |
| 86 | 1.8 | 1.5 | 25 | 3162 | 0.7772 | 0.3531 | 0.04338 | 0.04215 | -0.0286 |
| 87 | 1.8 | 1.5 | 25 | 1e+04 | 0.7772 | 0.3531 | 0.04975 | 0.04857 | -0.0239 |
| 88 | 1.8 | 1.5 | 25 | 3.162e+04 | 0.7772 | 0.3531 | 0.05428 | 0.05496 | +0.0125 |
| 89 | 1.8 | 1.5 | 25 | 1e+05 | 0.7772 | 0.3531 | 0.06237 | 0.06168 | -0.0111 |
| 90 | 1.8 | 1.8 | 25 | 1 | 0.7772 | 0.3529 | 0.00337 | 0.003312 | -0.0175 |
| 91 | 1.8 | 1.8 | 25 | 3.162 | 0.7772 | 0.3529 | 0.005887 | 0.005772 | -0.0198 |
| 92 | 1.8 | 1.8 | 25 | 10 | 0.7772 | 0.3529 | 0.01014 | 0.009803 | -0.0341 |
| 93 | 1.8 | 1.8 | 25 | 31.62 | 0.7772 | 0.3529 | 0.01609 | 0.01582 | -0.0171 |
| 94 | 1.8 | 1.8 | 25 | 100 | 0.7772 | 0.3529 | 0.02361 | 0.02347 | -0.00588 |
| 95 | 1.8 | 1.8 | 25 | 316.2 | 0.7772 | 0.3529 | 0.03145 | 0.03151 | +0.00195 |
| 96 | 1.8 | 1.8 | 25 | 1000 | 0.7772 | 0.3529 | 0.04026 | 0.03887 | -0.0351 |
| 97 | 1.8 | 1.8 | 25 | 3162 | 0.7772 | 0.3529 | 0.04266 | 0.04549 | +0.0641 |
| 98 | 1.8 | 1.8 | 25 | 1e+04 | 0.7772 | 0.3529 | 0.05192 | 0.05183 | -0.00163 |
| 99 | 1.8 | 1.8 | 25 | 3.162e+04 | 0.7772 | 0.3529 | 0.05898 | 0.05836 | -0.0107 |
| 100 | 1.8 | 1.8 | 25 | 1e+05 | 0.7772 | 0.3529 | 0.06353 | 0.06536 | +0.0284 |
