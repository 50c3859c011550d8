# Fit nbti_both: make fit of 2026-12-21 at commit 685cba9

## Data

| mechanism | run | file | rows | flags |
|---|---|---|---|---|
| NBTI | noise-free | `build/fit/synthetic/nbti_both/nbti_noise_free.csv` | 39 | 0 |
| NBTI | sigma 0.03, seed 1 | `build/fit/synthetic/nbti_both/nbti_seed1.csv` | 39 | 0 |

No row is flagged.

## Recovered against true

The data were made from the case's parameters on each row's own Vth and VDSAT, once noise-free and once with multiplicative noise exp(sigma N(0, 1)) drawn by numpy's default_rng(1), and refitted by the path real data take. Noise-free data must recover every fitted parameter to 1e-6 relative; noisy data must put each true value within 3 standard errors (z).

| mechanism | parameter | true | noise-free fit | relative error | noisy fit | stderr | z |
|---|---|---|---|---|---|---|---|
| NBTI | A | 0.005 | 0.005 | 6.8e-15 | 0.00494051 | 5.3e-05 | 1.12 |
| NBTI | N0 | 0.03 | 0.03 | 6.2e-15 | 0.0279311 | 0.0007 | 2.94 |
| NBTI | S | -2 | -2 | 4.4e-16 | -2.32149 | 0.16 | 2 |

The second slope, as the case file expects it and as the fits settled it:

| mechanism | run | case file | slopes fitted | decided by | S |
|---|---|---|---|---|---|
| NBTI | noise-free | reached | 2 | the nested-model test | fitted |
| NBTI | sigma 0.03, seed 1 | reached | 2 | the nested-model test | fitted |

Every check passes: the recoveries above, the mechanism pick, and the number of slopes the case's data reach.

## NBTI, noise-free

We fitted [(A t_eff^n)^S + N0^S]^(1/S), t_eff the stress time scaled to 25 C by Arrhenius with Ea = 0.1 eV, n = 0.17 held, to the 39 rows. A is fitted as the shift at the geometric centre of the rows' t_eff and N0 as the knee where A t_eff^n meets it. The residual is ln(fitted / measured).

Reduced chi-square of the NBTI, two slopes fit: 4.503e-29.

| parameter | value | stderr | status |
|---|---|---|---|
| Ea_eV | 0.1 | - | held |
| T_ref_c | 25 | - | held |
| n | 0.17 | - | held |
| A | 0.005 | 1.6e-17 | fitted |
| N0 | 0.03 | 2.4e-16 | fitted |
| S | -2 | 3.5e-14 | fitted |

The two-slope fit (S fitted, as the rows reach a decade past the knee) put the knee at 3.779e+04 s. Its reduced chi-square is 4.503e-29, the one-slope fit's 0.05937.

Decided by the nested-model test: F = 2.505e+28 on 2 added parameters; 0 of 99 bootstrap draws reached it (p = 0.01, level 0.01): the second slope is kept.

Sensitivity to S: the fitted shift at the data's largest t_eff moves +8.57 % with S at 0.5 times its value, -7.28 % with S at 2 times its value, the other parameters refitted.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

NBTI, two slopes, as fitted (the centre of the rows' t_eff at 1722):

| fitted | meaning | value | stderr |
|---|---|---|---|
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.0316538 | 3.1e-15 |
| ln_knee | ln of the knee's AGE over the centre's | 3.0887992 | 3.8e-14 |
| S | Eq. 11's shape factor | -2 | 3.5e-14 |

NBTI, one slope, as fitted (the centre of the rows' t_eff at 1722):

| fitted | meaning | value | stderr |
|---|---|---|---|
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.2795977 | 0.039 |

Correlations above 0.9 between fitted parameters:

- NBTI, two slopes: none above 0.9
- NBTI, one slope: none above 0.9

The largest |ln residual| of the 39 rows is 7.1e-15.

## NBTI, sigma 0.03, seed 1

We fitted [(A t_eff^n)^S + N0^S]^(1/S), t_eff the stress time scaled to 25 C by Arrhenius with Ea = 0.1 eV, n = 0.17 held, to the 39 rows. A is fitted as the shift at the geometric centre of the rows' t_eff and N0 as the knee where A t_eff^n meets it. The residual is ln(fitted / measured).

Reduced chi-square of the NBTI, two slopes fit: 0.0007285.

| parameter | value | stderr | status |
|---|---|---|---|
| Ea_eV | 0.1 | - | held |
| T_ref_c | 25 | - | held |
| n | 0.17 | - | held |
| A | 0.004940509343 | 5.3e-05 | fitted |
| N0 | 0.02793106664 | 0.0007 | fitted |
| S | -2.321486975 | 0.16 | fitted |

The two-slope fit (S fitted, as the rows reach a decade past the knee) put the knee at 2.663e+04 s. Its reduced chi-square is 0.0007285, the one-slope fit's 0.06432.

Decided by the nested-model test: F = 1660 on 2 added parameters; 0 of 99 bootstrap draws reached it (p = 0.01, level 0.01): the second slope is kept.

Sensitivity to S: the fitted shift at the data's largest t_eff moves +8.93 % with S at 0.5 times its value, -6.52 % with S at 2 times its value, the other parameters refitted.

Unidentifiable in the two-slope fit (a fitted stderr above the value, or above 1 for a fitted logarithm, no stderr, starts of equal chi-square apart, or a correlation above 0.99): none.

NBTI, two slopes, as fitted (the centre of the rows' t_eff at 1722):

| fitted | meaning | value | stderr |
|---|---|---|---|
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.0436233 | 0.011 |
| ln_knee | ln of the knee's AGE over the centre's | 2.7388679 | 0.12 |
| S | Eq. 11's shape factor | -2.321487 | 0.16 |

NBTI, one slope, as fitted (the centre of the rows' t_eff at 1722):

| fitted | meaning | value | stderr |
|---|---|---|---|
| ln_Q1 | ln of slope 1's shift at the centre of the rows' AGE | -4.2795954 | 0.041 |

Correlations above 0.9 between fitted parameters:

- NBTI, two slopes: none above 0.9
- NBTI, one slope: none above 0.9

## Residuals

Figure: `fit_nbti_both_residuals.png`, from the run make fit of 2026-12-21 at commit 685cba9.

![ln residuals](fit_nbti_both_residuals.png)

### NBTI, sigma 0.03, seed 1

| line | VGS V | T C | t s | Vth V | dVth V | fitted V | ln residual |
|---|---|---|---|---|---|---|---|
| 2 | 1.8 | 25 | 1 | 0.7433 | 0.004983 | 0.004903 | -0.0163 |
| 3 | 1.8 | 25 | 3.162 | 0.7433 | 0.006108 | 0.005937 | -0.0285 |
| 4 | 1.8 | 25 | 10 | 0.7433 | 0.007252 | 0.007172 | -0.0111 |
| 5 | 1.8 | 25 | 31.62 | 0.7433 | 0.008285 | 0.008632 | +0.041 |
| 6 | 1.8 | 25 | 100 | 0.7433 | 0.01056 | 0.01033 | -0.0218 |
| 7 | 1.8 | 25 | 316.2 | 0.7433 | 0.01233 | 0.01227 | -0.00464 |
| 8 | 1.8 | 25 | 1000 | 0.7433 | 0.01401 | 0.0144 | +0.0275 |
| 9 | 1.8 | 25 | 3162 | 0.7433 | 0.01674 | 0.01666 | -0.00495 |
| 10 | 1.8 | 25 | 1e+04 | 0.7433 | 0.01891 | 0.01891 | +9.46e-06 |
| 11 | 1.8 | 25 | 3.162e+04 | 0.7433 | 0.02107 | 0.02102 | -0.00256 |
| 12 | 1.8 | 25 | 1e+05 | 0.7433 | 0.02291 | 0.02285 | -0.00228 |
| 13 | 1.8 | 25 | 3.162e+05 | 0.7433 | 0.02502 | 0.02434 | -0.0276 |
| 14 | 1.8 | 25 | 1e+06 | 0.7433 | 0.02546 | 0.02547 | +0.000247 |
| 15 | 1.8 | 85 | 1 | 0.6029 | 0.005465 | 0.005465 | +8.56e-05 |
| 16 | 1.8 | 85 | 3.162 | 0.6029 | 0.006531 | 0.00661 | +0.012 |
| 17 | 1.8 | 85 | 10 | 0.6029 | 0.00811 | 0.00797 | -0.0175 |
| 18 | 1.8 | 85 | 31.62 | 0.6029 | 0.00954 | 0.009565 | +0.00264 |
| 19 | 1.8 | 85 | 100 | 0.6029 | 0.01122 | 0.0114 | +0.0161 |
| 20 | 1.8 | 85 | 316.2 | 0.6029 | 0.01301 | 0.01346 | +0.0339 |
| 21 | 1.8 | 85 | 1000 | 0.6029 | 0.01536 | 0.01567 | +0.02 |
| 22 | 1.8 | 85 | 3162 | 0.6029 | 0.01774 | 0.01795 | +0.0117 |
| 23 | 1.8 | 85 | 1e+04 | 0.6029 | 0.0198 | 0.02013 | +0.017 |
| 24 | 1.8 | 85 | 3.162e+04 | 0.6029 | 0.02292 | 0.0221 | -0.0366 |
| 25 | 1.8 | 85 | 1e+05 | 0.6029 | 0.02463 | 0.02374 | -0.037 |
| 26 | 1.8 | 85 | 3.162e+05 | 0.6029 | 0.02347 | 0.02502 | +0.0641 |
| 27 | 1.8 | 85 | 1e+06 | 0.6029 | 0.02522 | 0.02596 | +0.0289 |
| 28 | 1.8 | 125 | 1 | 0.5092 | 0.005763 | 0.005769 | +0.00106 |
| 29 | 1.8 | 125 | 3.162 | 0.5092 | 0.006895 | 0.006972 | +0.011 |
| 30 | 1.8 | 125 | 10 | 0.5092 | 0.008439 | 0.008396 | -0.00501 |
| 31 | 1.8 | 125 | 31.62 | 0.5092 | 0.01008 | 0.01006 | -0.0017 |
| 32 | 1.8 | 125 | 100 | 0.5092 | 0.01264 | 0.01196 | -0.0553 |
| 33 | 1.8 | 125 | 316.2 | 0.5092 | 0.01346 | 0.01407 | +0.0445 |
| 34 | 1.8 | 125 | 1000 | 0.5092 | 0.01593 | 0.01632 | +0.0238 |
| 35 | 1.8 | 125 | 3162 | 0.5092 | 0.01953 | 0.01858 | -0.0499 |
| 36 | 1.8 | 125 | 1e+04 | 0.5092 | 0.02097 | 0.02072 | -0.0122 |
| 37 | 1.8 | 125 | 3.162e+04 | 0.5092 | 0.02305 | 0.0226 | -0.02 |
| 38 | 1.8 | 125 | 1e+05 | 0.5092 | 0.024 | 0.02414 | +0.00576 |
| 39 | 1.8 | 125 | 3.162e+05 | 0.5092 | 0.02459 | 0.02532 | +0.0292 |
| 40 | 1.8 | 125 | 1e+06 | 0.5092 | 0.02713 | 0.02618 | -0.0356 |
