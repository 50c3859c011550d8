# Fit knee_short: make fit of 2026-12-21 at commit 685cba9

## Data

| mechanism | run | file | rows | flags |
|---|---|---|---|---|
| HCD | noise-free | `build/fit/synthetic/knee_short/hcd_noise_free.csv` | 99 | 0 |
| HCD | sigma 0.03, seed 1 | `build/fit/synthetic/knee_short/hcd_seed1.csv` | 99 | 0 |
| NBTI | noise-free | `build/fit/synthetic/knee_short/nbti_noise_free.csv` | 33 | 0 |
| NBTI | sigma 0.03, seed 1 | `build/fit/synthetic/knee_short/nbti_seed1.csv` | 33 | 0 |

No row is flagged.

## Recovered against true

The data were made from the case's parameters on each row's own Vth and VDSAT, once noise-free and once with multiplicative noise exp(sigma N(0, 1)) drawn by numpy's default_rng(1), and refitted by the path real data take. Noise-free data must recover every fitted parameter to 1e-6 relative; noisy data must put each true value within 3 standard errors (z).

| mechanism | parameter | true | noise-free fit | relative error | noisy fit | stderr | z |
|---|---|---|---|---|---|---|---|
| HCD | B | 2 | 2 | 6.1e-12 | 1.97811 | 0.021 | 1.06 |
| HCD | P1 | 0.006 | 0.006 | 7.9e-13 | 0.0060548 | 7.7e-05 | 0.716 |
| HCD | n1 | 0.5 | 0.5 | 4e-12 | 0.499174 | 0.0007 | 1.19 |
| NBTI | A | 0.0015 | 0.001499999981 | 1.3e-08 | 0.00149913 | 8.2e-06 | 0.106 |

The second slope, as the case file expects it and as the fits settled it:

| mechanism | run | case file | slopes fitted | decided by | S |
|---|---|---|---|---|---|
| HCD | noise-free | not reached | 1 | the knee's place | held |
| HCD | sigma 0.03, seed 1 | not reached | 1 | the identifiability rule | fitted |
| NBTI | noise-free | not reached | 1 | the knee's place | held |
| NBTI | sigma 0.03, seed 1 | not reached | 1 | the knee's place | held |

Every check passes: the recoveries above, the mechanism pick, and the number of slopes the case's data reach.

## HCD, noise-free

We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = 0.0001 held) to the 99 rows at each P. Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is the same at every size of shift.

| P | mechanism | slopes | decided by | reduced chi-square | pick |
|---|---|---|---|---|---|
| 1 | field-driven | 1 | identifiability | 0.03081 |  |
| 2 | EES | 1 | knee | 2.96e-22 | yes |
| 20 | MVHR | 1 | identifiability | 2.171 |  |

The pick, P = 2 (EES), has the least reduced chi-square, 1.04e+20 times below the next, taken before the nested-model test, which runs on the pick alone (99 bootstrap draws, level 0.01).

| parameter | value | stderr | status |
|---|---|---|---|
| a | 0.0001 | - | held |
| P | 2 | - | held |
| P1 | 0.006 | 5.1e-14 | fitted |
| n1 | 0.5 | 4.7e-13 | fitted |
| B | 2 | 1.4e-11 | fitted |
| P2 | - | - | left out: the knee at 1e+08 lies outside the rows' 0.000126 to 179, so the data do not reach the second slope |
| n2 | - | - | left out: the knee at 1e+08 lies outside the rows' 0.000126 to 179, so the data do not reach the second slope |
| S | - | - | left out: the knee at 1e+08 lies outside the rows' 0.000126 to 179, so the data do not reach the second slope |

The two-slope fit (S held at the base profile's value, as the rows stop within a decade of the knee) put the knee at 1e+08 V^2 s. Its reduced chi-square is 3.439e-30, the one-slope fit's 2.96e-22.

Decided by the knee's place: the knee at 1e+08 lies outside the rows' 0.000126 to 179, so the data do not reach the second slope. The second slope is left out, and one slope is an upper bound on the shift, since Eq. 11 with S < 0 never exceeds its smaller term.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): P2 (ln_knee's correlation +0.9996 with n2), n2 (n2's correlation +0.9996 with ln_knee).

HCD P = 2, two slopes, as fitted (the centre of the rows' AGE at 0.1593):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 2 | 1.5e-15 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -6.0343902 | 2.1e-16 |
| n1 | slope 1's exponent | 0.5 | 6.4e-17 |
| ln_knee | ln of the knee's AGE over the centre's | 20.257675 | 0.00026 |
| n2 | slope 2's exponent | 0.10000107 | 7.7e-06 |

HCD P = 2, one slope, as fitted (the centre of the rows' AGE at 0.1593):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 2 | 1.4e-11 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -6.0343902 | 1.7e-12 |
| n1 | slope 1's exponent | 0.5 | 4.7e-13 |

Correlations above 0.9 between fitted parameters:

- HCD P = 2, two slopes: ln_knee and n2 +0.9996
- HCD P = 2, one slope: none above 0.9

The largest |ln residual| of the 99 rows is 1.4e-10.

## HCD, sigma 0.03, seed 1

We fitted Eq. 11 of AGE = Rage t (Eq. 9 at each row's bias, a = 0.0001 held) to the 99 rows at each P. Slope 1 is fitted as its shift at the geometric centre of the rows' AGE and slope 2 as its knee and exponent, so that no verdict depends on the unit of AGE. The residual of a row is ln(fitted / measured), in which multiplicative noise is the same at every size of shift.

| P | mechanism | slopes | decided by | reduced chi-square | pick |
|---|---|---|---|---|---|
| 1 | field-driven | 1 | knee | 0.0311 |  |
| 2 | EES | 1 | identifiability | 0.0006591 | yes |
| 20 | MVHR | 1 | identifiability | 2.166 |  |

The pick, P = 2 (EES), has the least reduced chi-square, 47.2 times below the next, taken before the nested-model test, which runs on the pick alone (99 bootstrap draws, level 0.01).

| parameter | value | stderr | status |
|---|---|---|---|
| a | 0.0001 | - | held |
| P | 2 | - | held |
| P1 | 0.006054803607 | 7.7e-05 | fitted |
| n1 | 0.4991736159 | 0.0007 | fitted |
| B | 1.978113101 | 0.021 | fitted |
| P2 | - | - | left out: ln_knee has no standard error (the Jacobian is singular); starts of equal chi-square ended 2.1 apart in ln_knee |
| n2 | - | - | left out: n2 has no standard error (the Jacobian is singular) |
| S | - | - | left out: S has no standard error (the Jacobian is singular); starts of equal chi-square ended 5.7 apart in S |

The two-slope fit (S fitted, as the rows reach a decade past the knee) put the knee at 0.05437 V^2 s. Its reduced chi-square is 0.0006804, the one-slope fit's 0.0006591.

Decided by the identifiability rule: P2: ln_knee has no standard error (the Jacobian is singular); starts of equal chi-square ended 2.1 apart in ln_knee; n2: n2 has no standard error (the Jacobian is singular); S: S has no standard error (the Jacobian is singular); starts of equal chi-square ended 5.7 apart in S. The second slope is left out, and one slope is an upper bound on the shift, since Eq. 11 with S < 0 never exceeds its smaller term.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): B (B has no standard error (the Jacobian is singular)), P1 (ln_Q1 has no standard error (the Jacobian is singular); starts of equal chi-square ended 0.1 apart in ln_Q1), n1 (n1 has no standard error (the Jacobian is singular)), P2 (ln_knee has no standard error (the Jacobian is singular); starts of equal chi-square ended 2.1 apart in ln_knee), n2 (n2 has no standard error (the Jacobian is singular)), S (S has no standard error (the Jacobian is singular); starts of equal chi-square ended 5.7 apart in S).

HCD P = 2, two slopes, as fitted (the centre of the rows' AGE at 0.1553):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.9781131 | - |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.8634349 | - |
| n1 | slope 1's exponent | 0.49917362 | - |
| ln_knee | ln of the knee's AGE over the centre's | -1.0492035 | - |
| n2 | slope 2's exponent | 0.49917362 | - |
| S | Eq. 11's shape factor | -4 | - |

HCD P = 2, one slope, as fitted (the centre of the rows' AGE at 0.1553):

| fitted | meaning | value | stderr |
|---|---|---|---|
| B | Eq. 9's B, 1/V | 1.9781131 | 0.021 |
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -6.0367217 | 0.0026 |
| n1 | slope 1's exponent | 0.49917362 | 0.0007 |

Correlations above 0.9 between fitted parameters:

- HCD P = 2, two slopes: none above 0.9
- HCD P = 2, one slope: none above 0.9

## NBTI, noise-free

We fitted [(A t_eff^n)^S + N0^S]^(1/S), t_eff the stress time scaled to 25 C by Arrhenius with Ea = 0.1 eV, n = 0.17 held, to the 33 rows. A is fitted as the shift at the geometric centre of the rows' t_eff and N0 as the knee where A t_eff^n meets it. The residual is ln(fitted / measured).

Reduced chi-square of the NBTI, one slope fit: 5.681e-16.

| parameter | value | stderr | status |
|---|---|---|---|
| Ea_eV | 0.1 | - | held |
| T_ref_c | 25 | - | held |
| n | 0.17 | - | held |
| A | 0.001499999981 | 6.2e-12 | fitted |
| N0 | - | - | left out: the knee at 6.93e+14 lies outside the rows' 1 to 2.66e+05, so the data do not reach the second slope |
| S | - | - | left out: the knee at 6.93e+14 lies outside the rows' 1 to 2.66e+05, so the data do not reach the second slope |

The two-slope fit (S held at the base profile's value, as the rows stop within a decade of the knee) put the knee at 6.926e+14 s. Its reduced chi-square is 1.652e-29, the one-slope fit's 5.681e-16.

Decided by the knee's place: the knee at 6.93e+14 lies outside the rows' 1 to 2.66e+05, so the data do not reach the second slope. The second slope is left out, and one slope is an upper bound on the shift, since Eq. 11 with S < 0 never exceeds its smaller term.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

NBTI, two slopes, as fitted (the centre of the rows' t_eff at 544.4):

| fitted | meaning | value | stderr |
|---|---|---|---|
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.4313463 | 8.1e-16 |
| ln_knee | ln of the knee's AGE over the centre's | 27.87176 | 4.4e-08 |

NBTI, one slope, as fitted (the centre of the rows' t_eff at 544.4):

| fitted | meaning | value | stderr |
|---|---|---|---|
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.4313463 | 4.1e-09 |

Correlations above 0.9 between fitted parameters:

- NBTI, two slopes: none above 0.9
- NBTI, one slope: none above 0.9

The largest |ln residual| of the 33 rows is 8.6e-08.

## NBTI, sigma 0.03, seed 1

We fitted [(A t_eff^n)^S + N0^S]^(1/S), t_eff the stress time scaled to 25 C by Arrhenius with Ea = 0.1 eV, n = 0.17 held, to the 33 rows. A is fitted as the shift at the geometric centre of the rows' t_eff and N0 as the knee where A t_eff^n meets it. The residual is ln(fitted / measured).

Reduced chi-square of the NBTI, one slope fit: 0.0009814.

| parameter | value | stderr | status |
|---|---|---|---|
| Ea_eV | 0.1 | - | held |
| T_ref_c | 25 | - | held |
| n | 0.17 | - | held |
| A | 0.001499133995 | 8.2e-06 | fitted |
| N0 | - | - | left out: the knee at 2.66e+15 lies outside the rows' 1 to 2.66e+05, so the data do not reach the second slope |
| S | - | - | left out: the knee at 2.66e+15 lies outside the rows' 1 to 2.66e+05, so the data do not reach the second slope |

The two-slope fit (S held at the base profile's value, as the rows stop within a decade of the knee) put the knee at 2.658e+15 s. Its reduced chi-square is 0.001013, the one-slope fit's 0.0009814.

Decided by the knee's place: the knee at 2.66e+15 lies outside the rows' 1 to 2.66e+05, so the data do not reach the second slope. The second slope is left out, and one slope is an upper bound on the shift, since Eq. 11 with S < 0 never exceeds its smaller term.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): N0 (ln_knee's stderr 8.7e+05 exceeds 1, so N0's exceeds its value).

NBTI, two slopes, as fitted (the centre of the rows' t_eff at 544.4):

| fitted | meaning | value | stderr |
|---|---|---|---|
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.4319238 | 0.0063 |
| ln_knee | ln of the knee's AGE over the centre's | 29.216672 | 8.7e+05 |

NBTI, one slope, as fitted (the centre of the rows' t_eff at 544.4):

| fitted | meaning | value | stderr |
|---|---|---|---|
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -5.4319238 | 0.0055 |

Correlations above 0.9 between fitted parameters:

- NBTI, two slopes: none above 0.9
- NBTI, one slope: none above 0.9

## Residuals

Figure: `fit_knee_short_residuals.png`, from the run make fit of 2026-12-21 at commit 685cba9.

![ln residuals](fit_knee_short_residuals.png)

### HCD, sigma 0.03, seed 1

| line | VGS V | VDS V | T C | t s | Vth V | VDSAT V | dVth V | fitted V | ln residual |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 1.2 | 1.2 | 25 | 1 | 0.7682 | 0.244 | 6.81e-05 | 6.781e-05 | -0.0043 |
| 3 | 1.2 | 1.2 | 25 | 3.162 | 0.7682 | 0.244 | 0.0001228 | 0.0001205 | -0.0195 |
| 4 | 1.2 | 1.2 | 25 | 10 | 0.7682 | 0.244 | 0.0002153 | 0.000214 | -0.00575 |
| 5 | 1.2 | 1.2 | 25 | 31.62 | 0.7682 | 0.244 | 0.0003645 | 0.0003802 | +0.0423 |
| 6 | 1.2 | 1.2 | 25 | 100 | 0.7682 | 0.244 | 0.0006926 | 0.0006755 | -0.0249 |
| 7 | 1.2 | 1.2 | 25 | 316.2 | 0.7682 | 0.244 | 0.001215 | 0.0012 | -0.0121 |
| 8 | 1.2 | 1.2 | 25 | 1000 | 0.7682 | 0.244 | 0.002097 | 0.002132 | +0.0165 |
| 9 | 1.2 | 1.2 | 25 | 3162 | 0.7682 | 0.244 | 0.003857 | 0.003788 | -0.018 |
| 10 | 1.2 | 1.2 | 25 | 1e+04 | 0.7682 | 0.244 | 0.006814 | 0.00673 | -0.0125 |
| 11 | 1.2 | 1.2 | 25 | 3.162e+04 | 0.7682 | 0.244 | 0.01209 | 0.01196 | -0.0113 |
| 12 | 1.2 | 1.2 | 25 | 1e+05 | 0.7682 | 0.244 | 0.02133 | 0.02124 | -0.0043 |
| 13 | 1.2 | 1.5 | 25 | 1 | 0.7682 | 0.2437 | 9.249e-05 | 9.12e-05 | -0.0141 |
| 14 | 1.2 | 1.5 | 25 | 3.162 | 0.7682 | 0.2437 | 0.0001583 | 0.000162 | +0.0234 |
| 15 | 1.2 | 1.5 | 25 | 10 | 0.7682 | 0.2437 | 0.0002863 | 0.0002878 | +0.00527 |
| 16 | 1.2 | 1.5 | 25 | 31.62 | 0.7682 | 0.2437 | 0.0005043 | 0.0005114 | +0.0139 |
| 17 | 1.2 | 1.5 | 25 | 100 | 0.7682 | 0.2437 | 0.0009264 | 0.0009085 | -0.0195 |
| 18 | 1.2 | 1.5 | 25 | 316.2 | 0.7682 | 0.2437 | 0.00162 | 0.001614 | -0.00366 |
| 19 | 1.2 | 1.5 | 25 | 1000 | 0.7682 | 0.2437 | 0.002852 | 0.002868 | +0.00536 |
| 20 | 1.2 | 1.5 | 25 | 3162 | 0.7682 | 0.2437 | 0.004998 | 0.005094 | +0.0191 |
| 21 | 1.2 | 1.5 | 25 | 1e+04 | 0.7682 | 0.2437 | 0.009029 | 0.009051 | +0.00239 |
| 22 | 1.2 | 1.5 | 25 | 3.162e+04 | 0.7682 | 0.2437 | 0.01618 | 0.01608 | -0.00652 |
| 23 | 1.2 | 1.5 | 25 | 1e+05 | 0.7682 | 0.2437 | 0.02854 | 0.02857 | +0.00104 |
| 24 | 1.2 | 1.8 | 25 | 1 | 0.7683 | 0.2434 | 0.0001277 | 0.0001227 | -0.0403 |
| 25 | 1.2 | 1.8 | 25 | 3.162 | 0.7683 | 0.2434 | 0.0002251 | 0.0002179 | -0.0326 |
| 26 | 1.2 | 1.8 | 25 | 10 | 0.7683 | 0.2434 | 0.0003581 | 0.0003871 | +0.0779 |
| 27 | 1.2 | 1.8 | 25 | 31.62 | 0.7683 | 0.2434 | 0.0006527 | 0.0006878 | +0.0523 |
| 28 | 1.2 | 1.8 | 25 | 100 | 0.7683 | 0.2434 | 0.001222 | 0.001222 | -4.9e-05 |
| 29 | 1.2 | 1.8 | 25 | 316.2 | 0.7683 | 0.2434 | 0.002157 | 0.002171 | +0.00642 |
| 30 | 1.2 | 1.8 | 25 | 1000 | 0.7683 | 0.2434 | 0.003909 | 0.003857 | -0.0136 |
| 31 | 1.2 | 1.8 | 25 | 3162 | 0.7683 | 0.2434 | 0.006953 | 0.006852 | -0.0147 |
| 32 | 1.2 | 1.8 | 25 | 1e+04 | 0.7683 | 0.2434 | 0.01309 | 0.01217 | -0.0726 |
| 33 | 1.2 | 1.8 | 25 | 3.162e+04 | 0.7683 | 0.2434 | 0.02113 | 0.02163 | +0.0233 |
| 34 | 1.2 | 1.8 | 25 | 1e+05 | 0.7683 | 0.2434 | 0.03841 | 0.03842 | +0.000328 |
| 35 | 1.5 | 1.2 | 25 | 1 | 0.7703 | 0.3193 | 0.0001123 | 0.0001063 | -0.0551 |
| 36 | 1.5 | 1.2 | 25 | 3.162 | 0.7703 | 0.3193 | 0.0001915 | 0.0001888 | -0.0142 |
| 37 | 1.5 | 1.2 | 25 | 10 | 0.7703 | 0.3193 | 0.0003407 | 0.0003354 | -0.0156 |
| 38 | 1.5 | 1.2 | 25 | 31.62 | 0.7703 | 0.3193 | 0.0005849 | 0.0005959 | +0.0187 |
| 39 | 1.5 | 1.2 | 25 | 100 | 0.7703 | 0.3193 | 0.001005 | 0.001059 | +0.0518 |
| 40 | 1.5 | 1.2 | 25 | 316.2 | 0.7703 | 0.3193 | 0.001888 | 0.001881 | -0.00363 |
| 41 | 1.5 | 1.2 | 25 | 1000 | 0.7703 | 0.3193 | 0.003351 | 0.003342 | -0.00283 |
| 42 | 1.5 | 1.2 | 25 | 3162 | 0.7703 | 0.3193 | 0.005725 | 0.005937 | +0.0363 |
| 43 | 1.5 | 1.2 | 25 | 1e+04 | 0.7703 | 0.3193 | 0.01035 | 0.01055 | +0.019 |
| 44 | 1.5 | 1.2 | 25 | 3.162e+04 | 0.7703 | 0.3193 | 0.01874 | 0.01874 | -0.000254 |
| 45 | 1.5 | 1.2 | 25 | 1e+05 | 0.7703 | 0.3193 | 0.03247 | 0.03329 | +0.025 |
| 46 | 1.5 | 1.5 | 25 | 1 | 0.7704 | 0.3191 | 0.0001422 | 0.0001429 | +0.00532 |
| 47 | 1.5 | 1.5 | 25 | 3.162 | 0.7704 | 0.3191 | 0.0002543 | 0.0002539 | -0.00144 |
| 48 | 1.5 | 1.5 | 25 | 10 | 0.7704 | 0.3191 | 0.0004514 | 0.0004511 | -0.000599 |
| 49 | 1.5 | 1.5 | 25 | 31.62 | 0.7704 | 0.3191 | 0.0007898 | 0.0008015 | +0.0147 |
| 50 | 1.5 | 1.5 | 25 | 100 | 0.7704 | 0.3191 | 0.001452 | 0.001424 | -0.0192 |
| 51 | 1.5 | 1.5 | 25 | 316.2 | 0.7704 | 0.3191 | 0.002604 | 0.00253 | -0.0291 |
| 52 | 1.5 | 1.5 | 25 | 1000 | 0.7704 | 0.3191 | 0.004553 | 0.004494 | -0.013 |
| 53 | 1.5 | 1.5 | 25 | 3162 | 0.7704 | 0.3191 | 0.007824 | 0.007984 | +0.0203 |
| 54 | 1.5 | 1.5 | 25 | 1e+04 | 0.7704 | 0.3191 | 0.01458 | 0.01418 | -0.0272 |
| 55 | 1.5 | 1.5 | 25 | 3.162e+04 | 0.7704 | 0.3191 | 0.02498 | 0.0252 | +0.00885 |
| 56 | 1.5 | 1.5 | 25 | 1e+05 | 0.7704 | 0.3191 | 0.0463 | 0.04477 | -0.0335 |
| 57 | 1.5 | 1.8 | 25 | 1 | 0.7705 | 0.3188 | 0.0001864 | 0.0001922 | +0.0307 |
| 58 | 1.5 | 1.8 | 25 | 3.162 | 0.7705 | 0.3188 | 0.0003519 | 0.0003415 | -0.0298 |
| 59 | 1.5 | 1.8 | 25 | 10 | 0.7705 | 0.3188 | 0.0006084 | 0.0006068 | -0.00271 |
| 60 | 1.5 | 1.8 | 25 | 31.62 | 0.7705 | 0.3188 | 0.001043 | 0.001078 | +0.0332 |
| 61 | 1.5 | 1.8 | 25 | 100 | 0.7705 | 0.3188 | 0.001907 | 0.001915 | +0.00421 |
| 62 | 1.5 | 1.8 | 25 | 316.2 | 0.7705 | 0.3188 | 0.003429 | 0.003402 | -0.00779 |
| 63 | 1.5 | 1.8 | 25 | 1000 | 0.7705 | 0.3188 | 0.006138 | 0.006045 | -0.0153 |
| 64 | 1.5 | 1.8 | 25 | 3162 | 0.7705 | 0.3188 | 0.01051 | 0.01074 | +0.0214 |
| 65 | 1.5 | 1.8 | 25 | 1e+04 | 0.7705 | 0.3188 | 0.01862 | 0.01908 | +0.0242 |
| 66 | 1.5 | 1.8 | 25 | 3.162e+04 | 0.7705 | 0.3188 | 0.03444 | 0.03389 | -0.016 |
| 67 | 1.5 | 1.8 | 25 | 1e+05 | 0.7705 | 0.3188 | 0.06003 | 0.06022 | +0.00308 |
| 68 | 1.8 | 1.2 | 25 | 1 | 0.7725 | 0.3838 | 0.0001404 | 0.0001403 | -0.000673 |
| 69 | 1.8 | 1.2 | 25 | 3.162 | 0.7725 | 0.3838 | 0.0002537 | 0.0002493 | -0.0173 |
| 70 | 1.8 | 1.2 | 25 | 10 | 0.7725 | 0.3838 | 0.0004197 | 0.000443 | +0.054 |
| 71 | 1.8 | 1.2 | 25 | 31.62 | 0.7725 | 0.3838 | 0.0007902 | 0.000787 | -0.00409 |
| 72 | 1.8 | 1.2 | 25 | 100 | 0.7725 | 0.3838 | 0.001447 | 0.001398 | -0.0342 |
| 73 | 1.8 | 1.2 | 25 | 316.2 | 0.7725 | 0.3838 | 0.002458 | 0.002484 | +0.0106 |
| 74 | 1.8 | 1.2 | 25 | 1000 | 0.7725 | 0.3838 | 0.004304 | 0.004413 | +0.025 |
| 75 | 1.8 | 1.2 | 25 | 3162 | 0.7725 | 0.3838 | 0.008021 | 0.00784 | -0.0228 |
| 76 | 1.8 | 1.2 | 25 | 1e+04 | 0.7725 | 0.3838 | 0.01405 | 0.01393 | -0.00882 |
| 77 | 1.8 | 1.2 | 25 | 3.162e+04 | 0.7725 | 0.3838 | 0.02547 | 0.02474 | -0.029 |
| 78 | 1.8 | 1.2 | 25 | 1e+05 | 0.7725 | 0.3838 | 0.04364 | 0.04396 | +0.00723 |
| 79 | 1.8 | 1.5 | 25 | 1 | 0.7726 | 0.3835 | 0.0001801 | 0.0001888 | +0.0471 |
| 80 | 1.8 | 1.5 | 25 | 3.162 | 0.7726 | 0.3835 | 0.0003337 | 0.0003354 | +0.00496 |
| 81 | 1.8 | 1.5 | 25 | 10 | 0.7726 | 0.3835 | 0.0005875 | 0.0005958 | +0.0141 |
| 82 | 1.8 | 1.5 | 25 | 31.62 | 0.7726 | 0.3835 | 0.001084 | 0.001059 | -0.0235 |
| 83 | 1.8 | 1.5 | 25 | 100 | 0.7726 | 0.3835 | 0.001894 | 0.001881 | -0.007 |
| 84 | 1.8 | 1.5 | 25 | 316.2 | 0.7726 | 0.3835 | 0.003188 | 0.003341 | +0.0468 |
| 85 | 1.8 | 1.5 | 25 | 1000 | 0.7726 | 0.3835 | 0.005744 | 0.005935 | +0.0328 |
| 86 | 1.8 | 1.5 | 25 | 3162 | 0.7726 | 0.3835 | 0.01087 | 0.01054 | -0.0306 |
| 87 | 1.8 | 1.5 | 25 | 1e+04 | 0.7726 | 0.3835 | 0.01922 | 0.01873 | -0.0254 |
| 88 | 1.8 | 1.5 | 25 | 3.162e+04 | 0.7726 | 0.3835 | 0.03284 | 0.03328 | +0.0133 |
| 89 | 1.8 | 1.5 | 25 | 1e+05 | 0.7726 | 0.3835 | 0.05954 | 0.05913 | -0.00687 |
| 90 | 1.8 | 1.8 | 25 | 1 | 0.7727 | 0.3832 | 0.0002576 | 0.0002539 | -0.0145 |
| 91 | 1.8 | 1.8 | 25 | 3.162 | 0.7727 | 0.3832 | 0.0004584 | 0.0004511 | -0.0162 |
| 92 | 1.8 | 1.8 | 25 | 10 | 0.7727 | 0.3832 | 0.0008252 | 0.0008014 | -0.0294 |
| 93 | 1.8 | 1.8 | 25 | 31.62 | 0.7727 | 0.3832 | 0.00144 | 0.001424 | -0.0117 |
| 94 | 1.8 | 1.8 | 25 | 100 | 0.7727 | 0.3832 | 0.002535 | 0.002529 | -0.00212 |
| 95 | 1.8 | 1.8 | 25 | 316.2 | 0.7727 | 0.3832 | 0.004485 | 0.004494 | +0.00185 |
| 96 | 1.8 | 1.8 | 25 | 1000 | 0.7727 | 0.3832 | 0.008297 | 0.007983 | -0.0385 |
| 97 | 1.8 | 1.8 | 25 | 3162 | 0.7727 | 0.3832 | 0.01336 | 0.01418 | +0.0597 |
| 98 | 1.8 | 1.8 | 25 | 1e+04 | 0.7727 | 0.3832 | 0.02531 | 0.0252 | -0.00461 |
| 99 | 1.8 | 1.8 | 25 | 3.162e+04 | 0.7727 | 0.3832 | 0.04525 | 0.04477 | -0.0107 |
| 100 | 1.8 | 1.8 | 25 | 1e+05 | 0.7727 | 0.3832 | 0.07702 | 0.07953 | +0.0321 |

### NBTI, sigma 0.03, seed 1

| line | VGS V | T C | t s | Vth V | dVth V | fitted V | ln residual |
|---|---|---|---|---|---|---|---|
| 2 | 1.8 | 25 | 1 | 0.8601 | 0.001515 | 0.001499 | -0.0106 |
| 3 | 1.8 | 25 | 3.162 | 0.8601 | 0.001789 | 0.001823 | +0.019 |
| 4 | 1.8 | 25 | 10 | 0.8601 | 0.002277 | 0.002217 | -0.0265 |
| 5 | 1.8 | 25 | 31.62 | 0.8601 | 0.002688 | 0.002697 | +0.00319 |
| 6 | 1.8 | 25 | 100 | 0.8601 | 0.003348 | 0.00328 | -0.0207 |
| 7 | 1.8 | 25 | 316.2 | 0.8601 | 0.00414 | 0.003989 | -0.0371 |
| 8 | 1.8 | 25 | 1000 | 0.8601 | 0.00491 | 0.004851 | -0.0121 |
| 9 | 1.8 | 25 | 3162 | 0.8601 | 0.00575 | 0.0059 | +0.0257 |
| 10 | 1.8 | 25 | 1e+04 | 0.8601 | 0.006861 | 0.007175 | +0.0449 |
| 11 | 1.8 | 25 | 3.162e+04 | 0.8601 | 0.009203 | 0.008727 | -0.0532 |
| 12 | 1.8 | 25 | 1e+05 | 0.8601 | 0.01058 | 0.01061 | +0.00276 |
| 13 | 1.8 | 85 | 1 | 0.7351 | 0.001642 | 0.001675 | +0.0201 |
| 14 | 1.8 | 85 | 3.162 | 0.7351 | 0.002047 | 0.002037 | -0.00491 |
| 15 | 1.8 | 85 | 10 | 0.7351 | 0.002465 | 0.002477 | +0.00516 |
| 16 | 1.8 | 85 | 31.62 | 0.7351 | 0.003093 | 0.003013 | -0.0261 |
| 17 | 1.8 | 85 | 100 | 0.7351 | 0.00367 | 0.003664 | -0.0016 |
| 18 | 1.8 | 85 | 316.2 | 0.7351 | 0.004461 | 0.004456 | -0.00099 |
| 19 | 1.8 | 85 | 1000 | 0.7351 | 0.005308 | 0.00542 | +0.0209 |
| 20 | 1.8 | 85 | 3162 | 0.7351 | 0.006689 | 0.006591 | -0.0147 |
| 21 | 1.8 | 85 | 1e+04 | 0.7351 | 0.007776 | 0.008016 | +0.0304 |
| 22 | 1.8 | 85 | 3.162e+04 | 0.7351 | 0.009952 | 0.009749 | -0.0206 |
| 23 | 1.8 | 85 | 1e+05 | 0.7351 | 0.01242 | 0.01186 | -0.0463 |
| 24 | 1.8 | 125 | 1 | 0.6519 | 0.001692 | 0.00177 | +0.0452 |
| 25 | 1.8 | 125 | 3.162 | 0.6519 | 0.002 | 0.002153 | +0.0734 |
| 26 | 1.8 | 125 | 10 | 0.6519 | 0.002669 | 0.002618 | -0.0191 |
| 27 | 1.8 | 125 | 31.62 | 0.6519 | 0.003439 | 0.003184 | -0.077 |
| 28 | 1.8 | 125 | 100 | 0.6519 | 0.00376 | 0.003873 | +0.0295 |
| 29 | 1.8 | 125 | 316.2 | 0.6519 | 0.004539 | 0.00471 | +0.0369 |
| 30 | 1.8 | 125 | 1000 | 0.6519 | 0.005834 | 0.005728 | -0.0182 |
| 31 | 1.8 | 125 | 3162 | 0.6519 | 0.006797 | 0.006967 | +0.0246 |
| 32 | 1.8 | 125 | 1e+04 | 0.6519 | 0.00835 | 0.008473 | +0.0146 |
| 33 | 1.8 | 125 | 3.162e+04 | 0.6519 | 0.0102 | 0.0103 | +0.00987 |
| 34 | 1.8 | 125 | 1e+05 | 0.6519 | 0.01274 | 0.01253 | -0.0165 |
