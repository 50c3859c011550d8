# Table 1 of the chapter, finding and one-slope fits: make fit of 2026-12-21 at commit 685cba9

We read Table 1 of "Transistor Degradations in Very Large-Scale-Integrated CMOS Technologies" (section 2.4.2) from `/work/main/tests/fixtures/chapter_table1.csv`, check the chapter's statement under it per drain voltage, give Kendall's tau of the pooled rankings, and fit dVTH0 with one slope against the field-driven age of Eq. 8 and the energy-driven age of Eq. 10. Every figure here is from this run.

## Table as read

| VDS (V) | VGS (V) | VDG (V) | ISUB/ID | AGE_FD (H = 1, m = 3) | dVTH0 (mV) |
|---|---|---|---|---|---|
| 2.1 | 2.1 | 0 | 0.000491 | 3.32e-09 | 151 |
| 2.2 | 2.2 | 0 | 0.000861 | 1.72e-08 | 252 |
| 2.3 | 2.3 | 0 | 0.001572 | 9.97e-08 | 395 |
| 2.2 | 1.8 | 0.4 | 0.00121 | 3.97e-08 | 146 |
| 2.3 | 1.9 | 0.4 | 0.001727 | 1.01e-07 | 257 |
| 2.2 | 1.4 | 0.8 | 0.001754 | 8.44e-08 | 95 |
| 2.3 | 1.5 | 0.8 | 0.001894 | 8.61e-08 | 129 |

VDG is VDS - VGS, checked against the column to 1 uV.

## Finding per drain voltage

The chapter states that the largest dVTH0 is at VDS = VGS (VDG = 0) for each VDS, while ISUB/ID and the ages do not follow. We check it at each VDS with two or more points. It holds there when the VDG = 0 point's dVTH0 exceeds every other point's and some other point's ISUB/ID exceeds the VDG = 0 point's. A tie for the largest counts against it. AGE_FD is given beside it as a figure.

| VDS (V) | points | VDG of largest dVTH0 | VDG of largest ISUB/ID | VDG of largest AGE_FD | largest dVTH0 at VDG = 0 | largest ISUB/ID elsewhere | largest AGE_FD elsewhere | holds |
|---|---|---|---|---|---|---|---|---|
| 2.2 | 3 | 0.0 V | 0.8 V | 0.8 V | yes | yes | yes | yes |
| 2.3 | 3 | 0.0 V | 0.8 V | 0.4 V | yes | yes | yes | yes |

The table shows the chapter's statement at every drain voltage with two or more points (2.2 V and 2.3 V). VDS = 2.1 V has one point and is not judged.

## Kendall's tau, pooled

Kendall's tau-b (scipy.stats.kendalltau) over all seven points, with the pairs counted by our own code. It is a figure only, since the statement is per drain voltage and the pooled ranking mixes three drain voltages.

| against dVTH0 | tau-b | concordant pairs | discordant pairs | tied pairs (x, y, both) | pairs | p-value |
|---|---|---|---|---|---|---|
| ISUB/ID | -0.2381 | 8 | 13 | 0, 0, 0 | 21 | 0.562 |
| AGE_FD (H = 1, m = 3) | +0.1429 | 12 | 9 | 0, 0, 0 | 21 | 0.773 |

## One-slope fits

One stress time cannot fix Eq. 11's time law, so each fit has one slope. Both fit in log space: the residual is ln(fitted) - ln(measured) with unit weights, by lmfit's least_squares. The reduced chi-square is the sum of squared log residuals over the degrees of freedom. Each point is also predicted by a refit without it (leave-one-out). Residuals in the tables are fitted - measured, in mV and in % of measured. They are figures, not pass marks.

- Eq. 8: dVTH0 = C AGE_FD(h)^n with AGE_FD(h) = AGE_FD(H = 1) exp(h VDG). H divides the age in Eq. 8, so this is H = exp(-h VDG). C, n and h on 7 points leave 4 degrees of freedom.
- Eq. 10 at one stress time: dVTH0 = C (VGS - Vth)^p (1 / ln(ID/ISUB))^q with p = n nG and q = n nD, K taken into C. Vth is kept between 0 V and the smallest VGS less 10 mV. C, Vth, p and q on 7 points leave 3 degrees of freedom.

| fit | degrees of freedom | sum of squared log residuals | reduced chi-square | largest abs. residual (%) | largest abs. leave-one-out residual (%) |
|---|---|---|---|---|---|
| Eq. 8, AGE_FD(H = 1) exp(h VDG) | 4 | 0.08896 | 0.02224 | 16.6 | 30.1 |
| Eq. 10, AGE_ED | 3 | 0.01812 | 0.006041 | 10.7 | 18.3 |

### Eq. 8, AGE_FD(H = 1) exp(h VDG)

| parameter | value | standard error | unit | note |
|---|---|---|---|---|
| C | 5.871e+04 | 6.08e+04 | mV per AGE_FD^n |  |
| n | 0.3066 | 0.05824 | none |  |
| h | -5.218 | 0.8199 | 1/V |  |

Correlations above 0.9 in size: C with n +0.997.

| VDS/VGS (V) | measured (mV) | fitted (mV) | residual (mV) | residual (%) | leave-one-out (mV) | leave-one-out residual (mV) | leave-one-out residual (%) |
|---|---|---|---|---|---|---|---|
| 2.1/2.1 | 151 | 147.7 | -3.3 | -2.2 | 136.2 | -14.8 | -9.8 |
| 2.2/2.2 | 252 | 244.6 | -7.4 | -3.0 | 241.5 | -10.5 | -4.2 |
| 2.3/2.3 | 395 | 419.1 | +24.1 | +6.1 | 477.5 | +82.5 | +20.9 |
| 2.2/1.8 | 146 | 166.7 | +20.7 | +14.2 | 170.6 | +24.6 | +16.8 |
| 2.3/1.9 | 257 | 221.9 | -35.1 | -13.7 | 211.5 | -45.5 | -17.7 |
| 2.2/1.4 | 95 | 110.8 | +15.8 | +16.6 | 123.6 | +28.6 | +30.1 |
| 2.3/1.5 | 129 | 111.4 | -17.6 | -13.6 | 100.4 | -28.6 | -22.2 |

### Eq. 10, AGE_ED

| parameter | value | standard error | unit | note |
|---|---|---|---|---|
| C | 1.156e+05 | 5.077e+05 | mV |  |
| Vth | 0 | 1.5 | V | at its lower bound, where its standard error means little |
| p = n nG | 3.084 | 2.596 | none |  |
| q = n nD | 4.403 | 0.5394 | none |  |

Correlations above 0.9 in size: C with Vth +0.976, C with p = n nG -0.966, p = n nG with Vth -0.997.

Vth ends on its lower bound of 0 V, where the fit presses against the bound, so its value is the bound's and not the table's. The degrees of freedom above still count it as fitted.

| VDS/VGS (V) | measured (mV) | fitted (mV) | residual (mV) | residual (%) | leave-one-out (mV) | leave-one-out residual (mV) | leave-one-out residual (%) |
|---|---|---|---|---|---|---|---|
| 2.1/2.1 | 151 | 149.3 | -1.7 | -1.1 | 144.2 | -6.8 | -4.5 |
| 2.2/2.2 | 252 | 241.4 | -10.6 | -4.2 | 237.1 | -14.9 | -5.9 |
| 2.3/2.3 | 395 | 410.0 | +15.0 | +3.8 | 437.7 | +42.7 | +10.8 |
| 2.2/1.8 | 146 | 161.6 | +15.6 | +10.7 | 172.8 | +26.8 | +18.3 |
| 2.3/1.9 | 257 | 242.6 | -14.4 | -5.6 | 237.3 | -19.7 | -7.7 |
| 2.2/1.4 | 95 | 95.6 | +0.6 | +0.7 | 96.3 | +1.3 | +1.3 |
| 2.3/1.5 | 129 | 124.8 | -4.2 | -3.3 | 122.4 | -6.6 | -5.1 |

`fit_chapter.png` plots fitted and leave-one-out dVTH0 against measured, and the residuals per point, for both fits.
