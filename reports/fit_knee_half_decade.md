# Fit knee_half_decade: make fit of 2026-12-21 at commit 685cba9

## Data

| mechanism | run | file | rows | flags |
|---|---|---|---|---|
| HCD | noise-free | `build/fit/synthetic/knee_half_decade/hcd_noise_free.csv` | 99 | 0 |
| HCD | sigma 0.03, seed 1 | `build/fit/synthetic/knee_half_decade/hcd_seed1.csv` | 99 | 0 |

No row is flagged.

## Recovered against true

The data were made from the case's parameters on each row's own Vth and VDSAT, once noise-free and once with multiplicative noise exp(sigma N(0, 1)) drawn by numpy's default_rng(1), and refitted by the path real data take. Noise-free data must recover every fitted parameter to 1e-6 relative; noisy data must put each true value within 3 standard errors (z).

| mechanism | parameter | true | noise-free fit | relative error | noisy fit | stderr | z |
|---|---|---|---|---|---|---|---|
| HCD | B | 2 | 2 | 0 | 1.97929 | 0.022 | 0.931 |
| HCD | P1 | 0.02 | 0.02 | 3.5e-16 | 0.0200633 | 0.0003 | 0.209 |
| HCD | n1 | 0.5 | 0.5 | 3.3e-16 | 0.498196 | 0.0013 | 1.34 |
| HCD | P2 | 0.10271231 | 0.1027123085 | 2.7e-16 | 0.115563 | 0.012 | 1.04 |
| HCD | n2 | 0.1 | 0.1 | 2.1e-15 | 0.072177 | 0.023 | 1.19 |

The second slope, as the case file expects it and as the fits settled it:

| mechanism | run | case file | slopes fitted | decided by | S |
|---|---|---|---|---|---|
| HCD | noise-free | reached | 2 | the nested-model test | held |
| HCD | sigma 0.03, seed 1 | reached | 2 | the nested-model test | held |

Every check passes: the recoveries above, the mechanism pick, and the number of slopes the case's data reach.

## HCD, noise-free

We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = 0.0001 held) to the 99 rows at each P. Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is the same at every size of shift.

| P | mechanism | slopes | decided by | reduced chi-square | pick |
|---|---|---|---|---|---|
| 1 | field-driven | 1 | identifiability | 0.0328 |  |
| 2 | EES | 2 | nested test | 5.77e-31 | yes |
| 20 | MVHR | 1 | identifiability | 2.021 |  |

The pick, P = 2 (EES), has the least reduced chi-square, 5.69e+28 times below the next, taken before the nested-model test, which runs on the pick alone (99 bootstrap draws, level 0.01).

| parameter | value | stderr | status |
|---|---|---|---|
| a | 0.0001 | - | held |
| P | 2 | - | held |
| S | -2 | - | held |
| P1 | 0.02 | 9.1e-18 | fitted |
| n1 | 0.5 | 4.2e-17 | fitted |
| B | 2 | 6.5e-16 | fitted |
| P2 | 0.1027123085 | 3.1e-16 | fitted |
| n2 | 0.1 | 6.6e-16 | fitted |

The two-slope fit (S held at the base profile's value, as the rows stop within a decade of the knee) put the knee at 59.77 V^2 s. Its reduced chi-square is 5.77e-31, the one-slope fit's 0.006958.

Decided by the nested-model test: F = 5.788e+29 on 2 added parameters; 0 of 99 bootstrap draws reached it (p = 0.01, level 0.01): the second slope is kept.

Sensitivity to S: the fitted shift at the data's largest AGE moves +5.61 % with S at 0.5 times its value, +2.01 % with S at 2 times its value, the other parameters refitted.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

HCD P = 2, two slopes, as fitted (the centre of the rows' AGE at 0.1639):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 2 | 6.5e-16 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.8163761 | 1.5e-16 |
| n1 | slope 1's exponent | 0.5 | 4.2e-17 |
| ln_knee | ln of the knee's AGE over the centre's | 5.8992054 | 2.3e-15 |
| n2 | slope 2's exponent | 0.1 | 6.6e-16 |

HCD P = 2, one slope, as fitted (the centre of the rows' AGE at 0.1554):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.9561262 | 0.07 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.8750402 | 0.0084 |
| n1 | slope 1's exponent | 0.47819853 | 0.0023 |

Correlations above 0.9 between fitted parameters:

- HCD P = 2, two slopes: none above 0.9
- HCD P = 2, one slope: none above 0.9

The largest |ln residual| of the 99 rows is 1.8e-15.

## HCD, sigma 0.03, seed 1

We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = 0.0001 held) to the 99 rows at each P. Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is the same at every size of shift.

| P | mechanism | slopes | decided by | reduced chi-square | pick |
|---|---|---|---|---|---|
| 1 | field-driven | 2 (not tested) | - | 0.02895 |  |
| 2 | EES | 2 | nested test | 0.0006637 | yes |
| 20 | MVHR | 1 | identifiability | 2.016 |  |

The pick, P = 2 (EES), has the least reduced chi-square, 43.6 times below the next, taken before the nested-model test, which runs on the pick alone (99 bootstrap draws, level 0.01).

| parameter | value | stderr | status |
|---|---|---|---|
| a | 0.0001 | - | held |
| P | 2 | - | held |
| S | -2 | - | held |
| P1 | 0.02006329034 | 0.0003 | fitted |
| n1 | 0.4981964603 | 0.0013 | fitted |
| B | 1.979290747 | 0.022 | fitted |
| P2 | 0.1155625681 | 0.012 | fitted |
| n2 | 0.07217702422 | 0.023 | fitted |

The two-slope fit (S held at the base profile's value, as the rows stop within a decade of the knee) put the knee at 60.94 V^2 s. Its reduced chi-square is 0.0006637, the one-slope fit's 0.007742.

Decided by the nested-model test: F = 513 on 2 added parameters; 0 of 99 bootstrap draws reached it (p = 0.01, level 0.01): the second slope is kept.

Sensitivity to S: the fitted shift at the data's largest AGE moves +7.55 % with S at 0.5 times its value, +2.28 % with S at 2 times its value, the other parameters refitted.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

HCD P = 2, two slopes, as fitted (the centre of the rows' AGE at 0.1598):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.9792907 | 0.022 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.8223973 | 0.0046 |
| n1 | slope 1's exponent | 0.49819646 | 0.0013 |
| ln_knee | ln of the knee's AGE over the centre's | 5.9436359 | 0.071 |
| n2 | slope 2's exponent | 0.072177024 | 0.023 |

HCD P = 2, one slope, as fitted (the centre of the rows' AGE at 0.1511):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.9328346 | 0.074 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.8773717 | 0.0088 |
| n1 | slope 1's exponent | 0.47737638 | 0.0024 |

Correlations above 0.9 between fitted parameters:

- HCD P = 2, two slopes: none above 0.9
- HCD P = 2, one slope: none above 0.9

## Residuals

Figure: `fit_knee_half_decade_residuals.png`, from the run make fit of 2026-12-21 at commit 685cba9.

![ln residuals](fit_knee_half_decade_residuals.png)

### HCD, sigma 0.03, seed 1

| line | VGS V | VDS V | T C | t s | Vth V | VDSAT V | dVth V | fitted V | ln residual |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 1.2 | 1.2 | 25 | 1 | 0.773 | 0.2313 | 0.0002273 | 0.0002271 | -0.00101 |
| 3 | 1.2 | 1.2 | 25 | 3.162 | 0.773 | 0.2313 | 0.00041 | 0.000403 | -0.0174 |
| 4 | 1.2 | 1.2 | 25 | 10 | 0.773 | 0.2313 | 0.0007185 | 0.0007151 | -0.00467 |
| 5 | 1.2 | 1.2 | 25 | 31.62 | 0.773 | 0.2313 | 0.001216 | 0.001269 | +0.0423 |
| 6 | 1.2 | 1.2 | 25 | 100 | 0.773 | 0.2313 | 0.00231 | 0.002251 | -0.0259 |
| 7 | 1.2 | 1.2 | 25 | 316.2 | 0.773 | 0.2313 | 0.004049 | 0.003993 | -0.0139 |
| 8 | 1.2 | 1.2 | 25 | 1000 | 0.773 | 0.2313 | 0.006976 | 0.007074 | +0.0141 |
| 9 | 1.2 | 1.2 | 25 | 3162 | 0.773 | 0.2313 | 0.01276 | 0.0125 | -0.0203 |
| 10 | 1.2 | 1.2 | 25 | 1e+04 | 0.773 | 0.2313 | 0.02224 | 0.02194 | -0.0136 |
| 11 | 1.2 | 1.2 | 25 | 3.162e+04 | 0.773 | 0.2313 | 0.03822 | 0.03785 | -0.00984 |
| 12 | 1.2 | 1.2 | 25 | 1e+05 | 0.773 | 0.2313 | 0.06272 | 0.06272 | +1.82e-06 |
| 13 | 1.2 | 1.5 | 25 | 1 | 0.7731 | 0.231 | 0.0003087 | 0.0003053 | -0.0112 |
| 14 | 1.2 | 1.5 | 25 | 3.162 | 0.7731 | 0.231 | 0.0005283 | 0.0005418 | +0.0252 |
| 15 | 1.2 | 1.5 | 25 | 10 | 0.7731 | 0.231 | 0.0009556 | 0.0009613 | +0.00597 |
| 16 | 1.2 | 1.5 | 25 | 31.62 | 0.7731 | 0.231 | 0.001683 | 0.001706 | +0.0136 |
| 17 | 1.2 | 1.5 | 25 | 100 | 0.7731 | 0.231 | 0.003089 | 0.003026 | -0.0208 |
| 18 | 1.2 | 1.5 | 25 | 316.2 | 0.7731 | 0.231 | 0.005395 | 0.005364 | -0.00565 |
| 19 | 1.2 | 1.5 | 25 | 1000 | 0.7731 | 0.231 | 0.009465 | 0.009495 | +0.00311 |
| 20 | 1.2 | 1.5 | 25 | 3162 | 0.7731 | 0.231 | 0.01644 | 0.01673 | +0.0175 |
| 21 | 1.2 | 1.5 | 25 | 1e+04 | 0.7731 | 0.231 | 0.02908 | 0.02916 | +0.0028 |
| 22 | 1.2 | 1.5 | 25 | 3.162e+04 | 0.7731 | 0.231 | 0.04961 | 0.04947 | -0.00283 |
| 23 | 1.2 | 1.5 | 25 | 1e+05 | 0.7731 | 0.231 | 0.07865 | 0.07915 | +0.00634 |
| 24 | 1.2 | 1.8 | 25 | 1 | 0.7731 | 0.2308 | 0.0004262 | 0.0004104 | -0.0378 |
| 25 | 1.2 | 1.8 | 25 | 3.162 | 0.7731 | 0.2308 | 0.0007514 | 0.0007283 | -0.0312 |
| 26 | 1.2 | 1.8 | 25 | 10 | 0.7731 | 0.2308 | 0.001195 | 0.001292 | +0.0783 |
| 27 | 1.2 | 1.8 | 25 | 31.62 | 0.7731 | 0.2308 | 0.002177 | 0.002293 | +0.0517 |
| 28 | 1.2 | 1.8 | 25 | 100 | 0.7731 | 0.2308 | 0.004073 | 0.004066 | -0.00156 |
| 29 | 1.2 | 1.8 | 25 | 316.2 | 0.7731 | 0.2308 | 0.007172 | 0.007204 | +0.00441 |
| 30 | 1.2 | 1.8 | 25 | 1000 | 0.7731 | 0.2308 | 0.01293 | 0.01273 | -0.0154 |
| 31 | 1.2 | 1.8 | 25 | 3162 | 0.7731 | 0.2308 | 0.02267 | 0.02233 | -0.0151 |
| 32 | 1.2 | 1.8 | 25 | 1e+04 | 0.7731 | 0.2308 | 0.04129 | 0.03849 | -0.0702 |
| 33 | 1.2 | 1.8 | 25 | 3.162e+04 | 0.7731 | 0.2308 | 0.06184 | 0.06367 | +0.0292 |
| 34 | 1.2 | 1.8 | 25 | 1e+05 | 0.7731 | 0.2308 | 0.09678 | 0.09725 | +0.00477 |
| 35 | 1.5 | 1.2 | 25 | 1 | 0.775 | 0.298 | 0.0003799 | 0.0003604 | -0.0529 |
| 36 | 1.5 | 1.2 | 25 | 3.162 | 0.775 | 0.298 | 0.0006479 | 0.0006395 | -0.0131 |
| 37 | 1.5 | 1.2 | 25 | 10 | 0.775 | 0.298 | 0.001153 | 0.001135 | -0.0156 |
| 38 | 1.5 | 1.2 | 25 | 31.62 | 0.775 | 0.298 | 0.001978 | 0.002013 | +0.0177 |
| 39 | 1.5 | 1.2 | 25 | 100 | 0.775 | 0.298 | 0.003397 | 0.003571 | +0.0499 |
| 40 | 1.5 | 1.2 | 25 | 316.2 | 0.775 | 0.298 | 0.006368 | 0.006329 | -0.00611 |
| 41 | 1.5 | 1.2 | 25 | 1000 | 0.775 | 0.298 | 0.01125 | 0.01119 | -0.00539 |
| 42 | 1.5 | 1.2 | 25 | 3162 | 0.775 | 0.298 | 0.01901 | 0.01968 | +0.0347 |
| 43 | 1.5 | 1.2 | 25 | 1e+04 | 0.775 | 0.298 | 0.03344 | 0.03411 | +0.0197 |
| 44 | 1.5 | 1.2 | 25 | 3.162e+04 | 0.775 | 0.298 | 0.05692 | 0.05711 | +0.00339 |
| 45 | 1.5 | 1.2 | 25 | 1e+05 | 0.775 | 0.298 | 0.08669 | 0.08915 | +0.028 |
| 46 | 1.5 | 1.5 | 25 | 1 | 0.7751 | 0.2977 | 0.000481 | 0.0004844 | +0.00716 |
| 47 | 1.5 | 1.5 | 25 | 3.162 | 0.7751 | 0.2977 | 0.0008603 | 0.0008597 | -0.000696 |
| 48 | 1.5 | 1.5 | 25 | 10 | 0.7751 | 0.2977 | 0.001527 | 0.001525 | -0.000905 |
| 49 | 1.5 | 1.5 | 25 | 31.62 | 0.7751 | 0.2977 | 0.00267 | 0.002706 | +0.0134 |
| 50 | 1.5 | 1.5 | 25 | 100 | 0.7751 | 0.2977 | 0.004902 | 0.004798 | -0.0213 |
| 51 | 1.5 | 1.5 | 25 | 316.2 | 0.7751 | 0.2977 | 0.008769 | 0.008497 | -0.0315 |
| 52 | 1.5 | 1.5 | 25 | 1000 | 0.7751 | 0.2977 | 0.01522 | 0.01499 | -0.015 |
| 53 | 1.5 | 1.5 | 25 | 3162 | 0.7751 | 0.2977 | 0.02569 | 0.02621 | +0.02 |
| 54 | 1.5 | 1.5 | 25 | 1e+04 | 0.7751 | 0.2977 | 0.04588 | 0.04478 | -0.0244 |
| 55 | 1.5 | 1.5 | 25 | 3.162e+04 | 0.7751 | 0.2977 | 0.07169 | 0.0727 | +0.014 |
| 56 | 1.5 | 1.5 | 25 | 1e+05 | 0.7751 | 0.2977 | 0.1114 | 0.1077 | -0.0334 |
| 57 | 1.5 | 1.8 | 25 | 1 | 0.7752 | 0.2975 | 0.0006306 | 0.0006513 | +0.0322 |
| 58 | 1.5 | 1.8 | 25 | 3.162 | 0.7752 | 0.2975 | 0.00119 | 0.001156 | -0.0294 |
| 59 | 1.5 | 1.8 | 25 | 10 | 0.7752 | 0.2975 | 0.002057 | 0.00205 | -0.00335 |
| 60 | 1.5 | 1.8 | 25 | 31.62 | 0.7752 | 0.2975 | 0.003523 | 0.003637 | +0.0317 |
| 61 | 1.5 | 1.8 | 25 | 100 | 0.7752 | 0.2975 | 0.006432 | 0.006445 | +0.0021 |
| 62 | 1.5 | 1.8 | 25 | 316.2 | 0.7752 | 0.2975 | 0.01151 | 0.0114 | -0.0099 |
| 63 | 1.5 | 1.8 | 25 | 1000 | 0.7752 | 0.2975 | 0.02036 | 0.02003 | -0.0163 |
| 64 | 1.5 | 1.8 | 25 | 3162 | 0.7752 | 0.2975 | 0.03391 | 0.0347 | +0.023 |
| 65 | 1.5 | 1.8 | 25 | 1e+04 | 0.7752 | 0.2975 | 0.05633 | 0.05801 | +0.0293 |
| 66 | 1.5 | 1.8 | 25 | 3.162e+04 | 0.7752 | 0.2975 | 0.09127 | 0.09028 | -0.0108 |
| 67 | 1.5 | 1.8 | 25 | 1e+05 | 0.7752 | 0.2975 | 0.1264 | 0.1261 | -0.0027 |
| 68 | 1.8 | 1.2 | 25 | 1 | 0.7771 | 0.3534 | 0.0004804 | 0.0004808 | +0.000858 |
| 69 | 1.8 | 1.2 | 25 | 3.162 | 0.7771 | 0.3534 | 0.0008678 | 0.0008532 | -0.0169 |
| 70 | 1.8 | 1.2 | 25 | 10 | 0.7771 | 0.3534 | 0.001435 | 0.001514 | +0.0533 |
| 71 | 1.8 | 1.2 | 25 | 31.62 | 0.7771 | 0.3534 | 0.002701 | 0.002686 | -0.00568 |
| 72 | 1.8 | 1.2 | 25 | 100 | 0.7771 | 0.3534 | 0.004939 | 0.004762 | -0.0365 |
| 73 | 1.8 | 1.2 | 25 | 316.2 | 0.7771 | 0.3534 | 0.008368 | 0.008433 | +0.0078 |
| 74 | 1.8 | 1.2 | 25 | 1000 | 0.7771 | 0.3534 | 0.01455 | 0.01488 | +0.0226 |
| 75 | 1.8 | 1.2 | 25 | 3162 | 0.7771 | 0.3534 | 0.02664 | 0.02602 | -0.0237 |
| 76 | 1.8 | 1.2 | 25 | 1e+04 | 0.7771 | 0.3534 | 0.04478 | 0.04447 | -0.00679 |
| 77 | 1.8 | 1.2 | 25 | 3.162e+04 | 0.7771 | 0.3534 | 0.07411 | 0.07227 | -0.0251 |
| 78 | 1.8 | 1.2 | 25 | 1e+05 | 0.7771 | 0.3534 | 0.1066 | 0.1072 | +0.00577 |
| 79 | 1.8 | 1.5 | 25 | 1 | 0.7772 | 0.3531 | 0.000616 | 0.0006464 | +0.0482 |
| 80 | 1.8 | 1.5 | 25 | 3.162 | 0.7772 | 0.3531 | 0.001141 | 0.001147 | +0.00503 |
| 81 | 1.8 | 1.5 | 25 | 10 | 0.7772 | 0.3531 | 0.002009 | 0.002035 | +0.0131 |
| 82 | 1.8 | 1.5 | 25 | 31.62 | 0.7772 | 0.3531 | 0.003702 | 0.00361 | -0.0253 |
| 83 | 1.8 | 1.5 | 25 | 100 | 0.7772 | 0.3531 | 0.006458 | 0.006397 | -0.00945 |
| 84 | 1.8 | 1.5 | 25 | 316.2 | 0.7772 | 0.3531 | 0.01082 | 0.01131 | +0.0443 |
| 85 | 1.8 | 1.5 | 25 | 1000 | 0.7772 | 0.3531 | 0.01928 | 0.01989 | +0.0313 |
| 86 | 1.8 | 1.5 | 25 | 3162 | 0.7772 | 0.3531 | 0.03549 | 0.03446 | -0.0296 |
| 87 | 1.8 | 1.5 | 25 | 1e+04 | 0.7772 | 0.3531 | 0.05888 | 0.05764 | -0.0213 |
| 88 | 1.8 | 1.5 | 25 | 3.162e+04 | 0.7772 | 0.3531 | 0.08831 | 0.08982 | +0.017 |
| 89 | 1.8 | 1.5 | 25 | 1e+05 | 0.7772 | 0.3531 | 0.1274 | 0.1256 | -0.0145 |
| 90 | 1.8 | 1.8 | 25 | 1 | 0.7772 | 0.3529 | 0.0008811 | 0.000869 | -0.0138 |
| 91 | 1.8 | 1.8 | 25 | 3.162 | 0.7772 | 0.3529 | 0.001568 | 0.001542 | -0.0165 |
| 92 | 1.8 | 1.8 | 25 | 10 | 0.7772 | 0.3529 | 0.002821 | 0.002736 | -0.0306 |
| 93 | 1.8 | 1.8 | 25 | 31.62 | 0.7772 | 0.3529 | 0.004918 | 0.004851 | -0.0137 |
| 94 | 1.8 | 1.8 | 25 | 100 | 0.7772 | 0.3529 | 0.008627 | 0.008589 | -0.00449 |
| 95 | 1.8 | 1.8 | 25 | 316.2 | 0.7772 | 0.3529 | 0.01515 | 0.01515 | -5.92e-05 |
| 96 | 1.8 | 1.8 | 25 | 1000 | 0.7772 | 0.3529 | 0.02753 | 0.02648 | -0.0387 |
| 97 | 1.8 | 1.8 | 25 | 3162 | 0.7772 | 0.3529 | 0.04246 | 0.04522 | +0.0629 |
| 98 | 1.8 | 1.8 | 25 | 1e+04 | 0.7772 | 0.3529 | 0.07323 | 0.07331 | +0.00109 |
| 99 | 1.8 | 1.8 | 25 | 3.162e+04 | 0.7772 | 0.3529 | 0.1094 | 0.1084 | -0.00972 |
| 100 | 1.8 | 1.8 | 25 | 1e+05 | 0.7772 | 0.3529 | 0.1406 | 0.1427 | +0.0152 |
