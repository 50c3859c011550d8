# Fit hcd_both_units: make fit of 2026-12-21 at commit 685cba9

## Data

| mechanism | run | file | rows | flags |
|---|---|---|---|---|
| HCD | noise-free | `build/fit/synthetic/hcd_both_units/hcd_noise_free.csv` | 117 | 1 |
| HCD | sigma 0.03, seed 1 | `build/fit/synthetic/hcd_both_units/hcd_seed1.csv` | 117 | 1 |

- hcd_noise_free.csv lines 28-40, 67-79, 106-118: vds_v = 2 V, above nfet_01v8's rated 1.8 V
- hcd_seed1.csv lines 28-40, 67-79, 106-118: vds_v = 2 V, above nfet_01v8's rated 1.8 V

## Recovered against true

The data were made from the case's parameters on each row's own Vth and VDSAT, once noise-free and once with multiplicative noise exp(sigma N(0, 1)) drawn by numpy's default_rng(1), and refitted by the path real data take. Noise-free data must recover every fitted parameter to 1e-6 relative; noisy data must put each true value within 3 standard errors (z).

| mechanism | parameter | true | noise-free fit | relative error | noisy fit | stderr | z |
|---|---|---|---|---|---|---|---|
| HCD | B | 2 | 2 | 0 | 2.01821 | 0.019 | 0.94 |
| HCD | P1 | 0.0002 | 0.0002 | 1.5e-14 | 0.000199243 | 3e-06 | 0.254 |
| HCD | n1 | 0.5 | 0.5 | 0 | 0.497354 | 0.0025 | 1.05 |
| HCD | P2 | 0.011943215 | 0.01194321512 | 1.2e-14 | 0.0124477 | 0.0011 | 0.464 |
| HCD | n2 | 0.1 | 0.1 | 1.2e-15 | 0.0965419 | 0.0057 | 0.609 |
| HCD | S | -2 | -2 | 0 | -2.05472 | 0.14 | 0.38 |

The second slope, as the case file expects it and as the fits settled it:

| mechanism | run | case file | slopes fitted | decided by | S |
|---|---|---|---|---|---|
| HCD | noise-free | reached | 2 | the nested-model test | fitted |
| HCD | sigma 0.03, seed 1 | reached | 2 | the nested-model test | fitted |

The same curve as hcd_both in other units: the fitted shifts differ by at most 2.9e-14 relative at any row of either run; the slopes agree and the picks agree (HCD).

Every check passes: the recoveries above, the mechanism pick, and the number of slopes the case's data reach, and the shifts of the same curve in other units.

## HCD, noise-free

We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = 1 held) to the 117 rows at each P. Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is the same at every size of shift.

| P | mechanism | slopes | decided by | reduced chi-square | pick |
|---|---|---|---|---|---|
| 1 | field-driven | 2 (not tested) | - | 0.01867 |  |
| 2 | EES | 2 | nested test | 1.933e-28 | yes |
| 20 | MVHR | 1 | identifiability | 1.541 |  |

The pick, P = 2 (EES), has the least reduced chi-square, 9.66e+25 times below the next, taken before the nested-model test, which runs on the pick alone (99 bootstrap draws, level 0.01).

| parameter | value | stderr | status |
|---|---|---|---|
| a | 1 | - | held |
| P | 2 | - | held |
| P1 | 0.0002 | 1.6e-18 | fitted |
| n1 | 0.5 | 1.4e-15 | fitted |
| B | 2 | 1.1e-14 | fitted |
| P2 | 0.01194321512 | 5.7e-16 | fitted |
| n2 | 0.1 | 3.1e-15 | fitted |
| S | -2 | 7.7e-14 | fitted |

The two-slope fit (S fitted, as the rows reach a decade past the knee) put the knee at 2.756e+04 V^2 s. Its reduced chi-square is 1.933e-28, the one-slope fit's 0.1307.

Decided by the nested-model test: F = 2.57e+28 on 3 added parameters; 0 of 99 bootstrap draws reached it (p = 0.01, level 0.01): the second slope is kept.

Sensitivity to S: the fitted shift at the data's largest AGE moves -7.32 % with S at 0.5 times its value, +6.53 % with S at 2 times its value, the other parameters refitted.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

HCD P = 2, two slopes, as fitted (the centre of the rows' AGE at 6330):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 2 | 1.1e-14 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.1406867 | 7.8e-15 |
| n1 | slope 1's exponent | 0.5 | 1.4e-15 |
| ln_knee | ln of the knee's AGE over the centre's | 1.4709901 | 3.3e-14 |
| n2 | slope 2's exponent | 0.1 | 3.1e-15 |
| S | Eq. 11's shape factor | -2 | 7.7e-14 |

HCD P = 2, one slope, as fitted (the centre of the rows' AGE at 5829):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.9369105 | 0.29 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.7013252 | 0.033 |
| n1 | slope 1's exponent | 0.35200141 | 0.0077 |

Correlations above 0.9 between fitted parameters:

- HCD P = 2, two slopes: ln_Q1 and n1 +0.9549
- HCD P = 2, one slope: none above 0.9

The largest |ln residual| of the 117 rows is 1.4e-14.

## HCD, sigma 0.03, seed 1

We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = 1 held) to the 117 rows at each P. Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is the same at every size of shift.

| P | mechanism | slopes | decided by | reduced chi-square | pick |
|---|---|---|---|---|---|
| 1 | field-driven | 2 (not tested) | - | 0.01888 |  |
| 2 | EES | 2 | nested test | 0.0006556 | yes |
| 20 | MVHR | 1 | identifiability | 1.541 |  |

The pick, P = 2 (EES), has the least reduced chi-square, 28.8 times below the next, taken before the nested-model test, which runs on the pick alone (99 bootstrap draws, level 0.01).

| parameter | value | stderr | status |
|---|---|---|---|
| a | 1 | - | held |
| P | 2 | - | held |
| P1 | 0.0001992433745 | 3e-06 | fitted |
| n1 | 0.4973537347 | 0.0025 | fitted |
| B | 2.018211194 | 0.019 | fitted |
| P2 | 0.01244766188 | 0.0011 | fitted |
| n2 | 0.09654190739 | 0.0057 | fitted |
| S | -2.054720612 | 0.14 | fitted |

The two-slope fit (S fitted, as the rows reach a decade past the knee) put the knee at 3.021e+04 V^2 s. Its reduced chi-square is 0.0006556, the one-slope fit's 0.1327.

Decided by the nested-model test: F = 7656 on 3 added parameters; 0 of 99 bootstrap draws reached it (p = 0.01, level 0.01): the second slope is kept.

Sensitivity to S: the fitted shift at the data's largest AGE moves -7.4 % with S at 0.5 times its value, +6.54 % with S at 2 times its value, the other parameters refitted.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

HCD P = 2, two slopes, as fitted (the centre of the rows' AGE at 6482):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 2.0182112 | 0.019 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.15581 | 0.013 |
| n1 | slope 1's exponent | 0.49735373 | 0.0025 |
| ln_knee | ln of the knee's AGE over the centre's | 1.5391671 | 0.06 |
| n2 | slope 2's exponent | 0.096541907 | 0.0057 |
| S | Eq. 11's shape factor | -2.0547206 | 0.14 |

HCD P = 2, one slope, as fitted (the centre of the rows' AGE at 5872):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.942508 | 0.29 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.7029414 | 0.034 |
| n1 | slope 1's exponent | 0.35170087 | 0.0077 |

Correlations above 0.9 between fitted parameters:

- HCD P = 2, two slopes: ln_Q1 and n1 +0.9510
- HCD P = 2, one slope: none above 0.9

## Residuals

Figure: `fit_hcd_both_units_residuals.png`, from the run make fit of 2026-12-21 at commit 685cba9.

![ln residuals](fit_hcd_both_units_residuals.png)

### HCD, sigma 0.03, seed 1

| line | VGS V | VDS V | T C | t s | Vth V | VDSAT V | dVth V | fitted V | ln residual |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 1.2 | 1.2 | 25 | 1 | 0.773 | 0.2313 | 0.0002273 | 0.0002259 | -0.00596 |
| 3 | 1.2 | 1.2 | 25 | 3.162 | 0.773 | 0.2313 | 0.0004099 | 0.0004005 | -0.0232 |
| 4 | 1.2 | 1.2 | 25 | 10 | 0.773 | 0.2313 | 0.0007178 | 0.0007096 | -0.0114 |
| 5 | 1.2 | 1.2 | 25 | 31.62 | 0.773 | 0.2313 | 0.001213 | 0.001256 | +0.0349 |
| 6 | 1.2 | 1.2 | 25 | 100 | 0.773 | 0.2313 | 0.002296 | 0.00222 | -0.0337 |
| 7 | 1.2 | 1.2 | 25 | 316.2 | 0.773 | 0.2313 | 0.003988 | 0.003903 | -0.0214 |
| 8 | 1.2 | 1.2 | 25 | 1000 | 0.773 | 0.2313 | 0.006721 | 0.006775 | +0.00808 |
| 9 | 1.2 | 1.2 | 25 | 3162 | 0.773 | 0.2313 | 0.01169 | 0.01142 | -0.0231 |
| 10 | 1.2 | 1.2 | 25 | 1e+04 | 0.773 | 0.2313 | 0.01835 | 0.01813 | -0.0121 |
| 11 | 1.2 | 1.2 | 25 | 3.162e+04 | 0.773 | 0.2313 | 0.02634 | 0.02618 | -0.00604 |
| 12 | 1.2 | 1.2 | 25 | 1e+05 | 0.773 | 0.2313 | 0.034 | 0.03408 | +0.0022 |
| 13 | 1.2 | 1.2 | 25 | 3.162e+05 | 0.773 | 0.2313 | 0.04172 | 0.04104 | -0.0164 |
| 14 | 1.2 | 1.2 | 25 | 1e+06 | 0.773 | 0.2313 | 0.04654 | 0.04737 | +0.0178 |
| 15 | 1.2 | 1.6 | 25 | 1 | 0.7731 | 0.231 | 0.0003339 | 0.0003376 | +0.0108 |
| 16 | 1.2 | 1.6 | 25 | 3.162 | 0.7731 | 0.231 | 0.0005879 | 0.0005982 | +0.0175 |
| 17 | 1.2 | 1.6 | 25 | 10 | 0.7731 | 0.231 | 0.001079 | 0.00106 | -0.0178 |
| 18 | 1.2 | 1.6 | 25 | 31.62 | 0.7731 | 0.231 | 0.00188 | 0.001874 | -0.00348 |
| 19 | 1.2 | 1.6 | 25 | 100 | 0.7731 | 0.231 | 0.003286 | 0.003301 | +0.00462 |
| 20 | 1.2 | 1.6 | 25 | 316.2 | 0.7731 | 0.231 | 0.005652 | 0.005759 | +0.0187 |
| 21 | 1.2 | 1.6 | 25 | 1000 | 0.7731 | 0.231 | 0.009774 | 0.009817 | +0.00432 |
| 22 | 1.2 | 1.6 | 25 | 3162 | 0.7731 | 0.231 | 0.01593 | 0.01593 | -2.25e-05 |
| 23 | 1.2 | 1.6 | 25 | 1e+04 | 0.7731 | 0.231 | 0.02344 | 0.02373 | +0.0124 |
| 24 | 1.2 | 1.6 | 25 | 3.162e+04 | 0.7731 | 0.231 | 0.03291 | 0.03181 | -0.0339 |
| 25 | 1.2 | 1.6 | 25 | 1e+05 | 0.7731 | 0.231 | 0.04016 | 0.03905 | -0.0279 |
| 26 | 1.2 | 1.6 | 25 | 3.162e+05 | 0.7731 | 0.231 | 0.04204 | 0.04551 | +0.0793 |
| 27 | 1.2 | 1.6 | 25 | 1e+06 | 0.7731 | 0.231 | 0.04923 | 0.05175 | +0.05 |
| 28 | 1.2 | 2 | 25 | 1 | 0.7732 | 0.2307 | 0.0004979 | 0.0005043 | +0.0128 |
| 29 | 1.2 | 2 | 25 | 3.162 | 0.7732 | 0.2307 | 0.0008781 | 0.0008934 | +0.0173 |
| 30 | 1.2 | 2 | 25 | 10 | 0.7732 | 0.2307 | 0.001588 | 0.001581 | -0.00437 |
| 31 | 1.2 | 2 | 25 | 31.62 | 0.7732 | 0.2307 | 0.002808 | 0.002789 | -0.00662 |
| 32 | 1.2 | 2 | 25 | 100 | 0.7732 | 0.2307 | 0.005212 | 0.004885 | -0.0648 |
| 33 | 1.2 | 2 | 25 | 316.2 | 0.7732 | 0.2307 | 0.008133 | 0.008403 | +0.0326 |
| 34 | 1.2 | 2 | 25 | 1000 | 0.7732 | 0.2307 | 0.0137 | 0.01389 | +0.0133 |
| 35 | 1.2 | 2 | 25 | 3162 | 0.7732 | 0.2307 | 0.02252 | 0.02129 | -0.0558 |
| 36 | 1.2 | 2 | 25 | 1e+04 | 0.7732 | 0.2307 | 0.02983 | 0.02946 | -0.0126 |
| 37 | 1.2 | 2 | 25 | 3.162e+04 | 0.7732 | 0.2307 | 0.03756 | 0.03699 | -0.0153 |
| 38 | 1.2 | 2 | 25 | 1e+05 | 0.7732 | 0.2307 | 0.04296 | 0.04363 | +0.0157 |
| 39 | 1.2 | 2 | 25 | 3.162e+05 | 0.7732 | 0.2307 | 0.04769 | 0.04988 | +0.045 |
| 40 | 1.2 | 2 | 25 | 1e+06 | 0.7732 | 0.2307 | 0.05705 | 0.05625 | -0.014 |
| 41 | 1.5 | 1.2 | 25 | 1 | 0.775 | 0.298 | 0.0003584 | 0.0003577 | -0.00187 |
| 42 | 1.5 | 1.2 | 25 | 3.162 | 0.775 | 0.298 | 0.000612 | 0.0006339 | +0.0353 |
| 43 | 1.5 | 1.2 | 25 | 10 | 0.775 | 0.298 | 0.001105 | 0.001123 | +0.0162 |
| 44 | 1.5 | 1.2 | 25 | 31.62 | 0.775 | 0.298 | 0.001994 | 0.001985 | -0.00456 |
| 45 | 1.5 | 1.2 | 25 | 100 | 0.775 | 0.298 | 0.003426 | 0.003494 | +0.0199 |
| 46 | 1.5 | 1.2 | 25 | 316.2 | 0.775 | 0.298 | 0.006123 | 0.006087 | -0.00583 |
| 47 | 1.5 | 1.2 | 25 | 1000 | 0.775 | 0.298 | 0.01044 | 0.01034 | -0.00972 |
| 48 | 1.5 | 1.2 | 25 | 3162 | 0.775 | 0.298 | 0.01672 | 0.01666 | -0.00361 |
| 49 | 1.5 | 1.2 | 25 | 1e+04 | 0.775 | 0.298 | 0.02415 | 0.02456 | +0.0171 |
| 50 | 1.5 | 1.2 | 25 | 3.162e+04 | 0.775 | 0.298 | 0.03307 | 0.03259 | -0.0147 |
| 51 | 1.5 | 1.2 | 25 | 1e+05 | 0.775 | 0.298 | 0.04079 | 0.03974 | -0.0261 |
| 52 | 1.5 | 1.2 | 25 | 3.162e+05 | 0.775 | 0.298 | 0.04676 | 0.04615 | -0.0132 |
| 53 | 1.5 | 1.2 | 25 | 1e+06 | 0.775 | 0.298 | 0.05153 | 0.05239 | +0.0165 |
| 54 | 1.5 | 1.6 | 25 | 1 | 0.7751 | 0.2977 | 0.0005447 | 0.0005344 | -0.019 |
| 55 | 1.5 | 1.6 | 25 | 3.162 | 0.7751 | 0.2977 | 0.0009324 | 0.0009467 | +0.0152 |
| 56 | 1.5 | 1.6 | 25 | 10 | 0.7751 | 0.2977 | 0.001724 | 0.001675 | -0.0288 |
| 57 | 1.5 | 1.6 | 25 | 31.62 | 0.7751 | 0.2977 | 0.002873 | 0.002954 | +0.0277 |
| 58 | 1.5 | 1.6 | 25 | 100 | 0.7751 | 0.2977 | 0.005339 | 0.005167 | -0.0328 |
| 59 | 1.5 | 1.6 | 25 | 316.2 | 0.7751 | 0.2977 | 0.008896 | 0.008862 | -0.00381 |
| 60 | 1.5 | 1.6 | 25 | 1000 | 0.7751 | 0.2977 | 0.01404 | 0.01456 | +0.0364 |
| 61 | 1.5 | 1.6 | 25 | 3162 | 0.7751 | 0.2977 | 0.02184 | 0.02212 | +0.0125 |
| 62 | 1.5 | 1.6 | 25 | 1e+04 | 0.7751 | 0.2977 | 0.03017 | 0.03026 | +0.0032 |
| 63 | 1.5 | 1.6 | 25 | 3.162e+04 | 0.7751 | 0.2977 | 0.03791 | 0.0377 | -0.00538 |
| 64 | 1.5 | 1.6 | 25 | 1e+05 | 0.7751 | 0.2977 | 0.04305 | 0.04428 | +0.0282 |
| 65 | 1.5 | 1.6 | 25 | 3.162e+05 | 0.7751 | 0.2977 | 0.04915 | 0.05051 | +0.0273 |
| 66 | 1.5 | 1.6 | 25 | 1e+06 | 0.7751 | 0.2977 | 0.05786 | 0.05692 | -0.0163 |
| 67 | 1.5 | 2 | 25 | 1 | 0.7752 | 0.2974 | 0.0007835 | 0.0007982 | +0.0186 |
| 68 | 1.5 | 2 | 25 | 3.162 | 0.7752 | 0.2974 | 0.00142 | 0.001413 | -0.00514 |
| 69 | 1.5 | 2 | 25 | 10 | 0.7752 | 0.2974 | 0.002553 | 0.002495 | -0.0231 |
| 70 | 1.5 | 2 | 25 | 31.62 | 0.7752 | 0.2974 | 0.004174 | 0.004378 | +0.0477 |
| 71 | 1.5 | 2 | 25 | 100 | 0.7752 | 0.2974 | 0.007638 | 0.007568 | -0.0092 |
| 72 | 1.5 | 2 | 25 | 316.2 | 0.7752 | 0.2974 | 0.0131 | 0.01264 | -0.036 |
| 73 | 1.5 | 2 | 25 | 1000 | 0.7752 | 0.2974 | 0.01946 | 0.01972 | +0.0134 |
| 74 | 1.5 | 2 | 25 | 3162 | 0.7752 | 0.2974 | 0.02702 | 0.02787 | +0.0309 |
| 75 | 1.5 | 2 | 25 | 1e+04 | 0.7752 | 0.2974 | 0.03622 | 0.03559 | -0.0175 |
| 76 | 1.5 | 2 | 25 | 3.162e+04 | 0.7752 | 0.2974 | 0.04266 | 0.04238 | -0.00659 |
| 77 | 1.5 | 2 | 25 | 1e+05 | 0.7752 | 0.2974 | 0.05016 | 0.04865 | -0.0306 |
| 78 | 1.5 | 2 | 25 | 3.162e+05 | 0.7752 | 0.2974 | 0.05485 | 0.05497 | +0.0021 |
| 79 | 1.5 | 2 | 25 | 1e+06 | 0.7752 | 0.2974 | 0.05976 | 0.06169 | +0.0319 |
| 80 | 1.8 | 1.2 | 25 | 1 | 0.7771 | 0.3534 | 0.0004752 | 0.0004765 | +0.00272 |
| 81 | 1.8 | 1.2 | 25 | 3.162 | 0.7771 | 0.3534 | 0.0008359 | 0.0008442 | +0.00993 |
| 82 | 1.8 | 1.2 | 25 | 10 | 0.7771 | 0.3534 | 0.001539 | 0.001494 | -0.0293 |
| 83 | 1.8 | 1.2 | 25 | 31.62 | 0.7771 | 0.3534 | 0.002674 | 0.002637 | -0.014 |
| 84 | 1.8 | 1.2 | 25 | 100 | 0.7771 | 0.3534 | 0.004444 | 0.004624 | +0.0396 |
| 85 | 1.8 | 1.2 | 25 | 316.2 | 0.7771 | 0.3534 | 0.007759 | 0.007973 | +0.0272 |
| 86 | 1.8 | 1.2 | 25 | 1000 | 0.7771 | 0.3534 | 0.01368 | 0.01325 | -0.0319 |
| 87 | 1.8 | 1.2 | 25 | 3162 | 0.7771 | 0.3534 | 0.02093 | 0.0205 | -0.0208 |
| 88 | 1.8 | 1.2 | 25 | 1e+04 | 0.7771 | 0.3534 | 0.02804 | 0.02866 | +0.022 |
| 89 | 1.8 | 1.2 | 25 | 3.162e+04 | 0.7771 | 0.3534 | 0.03622 | 0.03629 | +0.00204 |
| 90 | 1.8 | 1.2 | 25 | 1e+05 | 0.7771 | 0.3534 | 0.04365 | 0.043 | -0.0149 |
| 91 | 1.8 | 1.2 | 25 | 3.162e+05 | 0.7771 | 0.3534 | 0.05026 | 0.04926 | -0.02 |
| 92 | 1.8 | 1.2 | 25 | 1e+06 | 0.7771 | 0.3534 | 0.05768 | 0.0556 | -0.0366 |
| 93 | 1.8 | 1.6 | 25 | 1 | 0.7772 | 0.3531 | 0.0007165 | 0.0007118 | -0.00666 |
| 94 | 1.8 | 1.6 | 25 | 3.162 | 0.7772 | 0.3531 | 0.001259 | 0.00126 | +0.00115 |
| 95 | 1.8 | 1.6 | 25 | 10 | 0.7772 | 0.3531 | 0.002219 | 0.002227 | +0.00372 |
| 96 | 1.8 | 1.6 | 25 | 31.62 | 0.7772 | 0.3531 | 0.004063 | 0.003915 | -0.0373 |
| 97 | 1.8 | 1.6 | 25 | 100 | 0.7772 | 0.3531 | 0.006387 | 0.006795 | +0.0619 |
| 98 | 1.8 | 1.6 | 25 | 316.2 | 0.7772 | 0.3531 | 0.01144 | 0.01145 | +0.000711 |
| 99 | 1.8 | 1.6 | 25 | 1000 | 0.7772 | 0.3531 | 0.01817 | 0.01817 | -0.000262 |
| 100 | 1.8 | 1.6 | 25 | 3162 | 0.7772 | 0.3531 | 0.02502 | 0.02623 | +0.0469 |
| 101 | 1.8 | 1.6 | 25 | 1e+04 | 0.7772 | 0.3531 | 0.03432 | 0.03412 | -0.00597 |
| 102 | 1.8 | 1.6 | 25 | 3.162e+04 | 0.7772 | 0.3531 | 0.04025 | 0.04108 | +0.0203 |
| 103 | 1.8 | 1.6 | 25 | 1e+05 | 0.7772 | 0.3531 | 0.04883 | 0.04741 | -0.0296 |
| 104 | 1.8 | 1.6 | 25 | 3.162e+05 | 0.7772 | 0.3531 | 0.05392 | 0.05368 | -0.00448 |
| 105 | 1.8 | 1.6 | 25 | 1e+06 | 0.7772 | 0.3531 | 0.0623 | 0.0603 | -0.0327 |
| 106 | 1.8 | 2 | 25 | 1 | 0.7772 | 0.3528 | 0.001099 | 0.001063 | -0.0338 |
| 107 | 1.8 | 2 | 25 | 3.162 | 0.7772 | 0.3528 | 0.001901 | 0.00188 | -0.0113 |
| 108 | 1.8 | 2 | 25 | 10 | 0.7772 | 0.3528 | 0.003231 | 0.003311 | +0.0246 |
| 109 | 1.8 | 2 | 25 | 31.62 | 0.7772 | 0.3528 | 0.005533 | 0.005776 | +0.0431 |
| 110 | 1.8 | 2 | 25 | 100 | 0.7772 | 0.3528 | 0.01039 | 0.009844 | -0.0537 |
| 111 | 1.8 | 2 | 25 | 316.2 | 0.7772 | 0.3528 | 0.01588 | 0.01597 | +0.00553 |
| 112 | 1.8 | 2 | 25 | 1000 | 0.7772 | 0.3528 | 0.02316 | 0.02377 | +0.0263 |
| 113 | 1.8 | 2 | 25 | 3162 | 0.7772 | 0.3528 | 0.0318 | 0.03185 | +0.00169 |
| 114 | 1.8 | 2 | 25 | 1e+04 | 0.7772 | 0.3528 | 0.03875 | 0.03909 | +0.00878 |
| 115 | 1.8 | 2 | 25 | 3.162e+04 | 0.7772 | 0.3528 | 0.0468 | 0.04555 | -0.027 |
| 116 | 1.8 | 2 | 25 | 1e+05 | 0.7772 | 0.3528 | 0.05216 | 0.05179 | -0.00713 |
| 117 | 1.8 | 2 | 25 | 3.162e+05 | 0.7772 | 0.3528 | 0.05891 | 0.05827 | -0.011 |
| 118 | 1.8 | 2 | 25 | 1e+06 | 0.7772 | 0.3528 | 0.06486 | 0.06529 | +0.00663 |
