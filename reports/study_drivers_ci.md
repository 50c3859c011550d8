# Driver study on profile ci: make study of 2026-12-21 at commit 2bd0129

## The chain

Each main-driver size has its own chain. A pulse with both edges at the profile's input slew and period T = 2 / (activity x clock) drives a pre-driver (inv_1), which drives the main driver, which drives a fixed load. The main driver is inv_1, inv_2, inv_4 or inv_8, so its size is 1, 2, 4 or 8 as in the chapter's splits (section 2.5.2).

This run covers the loads 0.01 and 0.04 pF, each with P = 1, 2 and 20. Each P takes a_P = a (VDD - Vth)^(P0 - P), P0 being the profile's, so that every P has the profile's DC rate at VGS = VDS = VDD.

The figures below are those of each stage's NMOS, apart from the PMOS loss.

- The VGS ratio is VGS at the instant of peak Rage over the stage's output-falling edge, divided by VDD (section 2.5.1).
- The duty factor is Eq. 12 with Rage in place of ISUB^m, Rage_DC x T over the integral of Rage over T. Rage_DC is the largest Rage over VGS at VDS = VDD.
- The ten-year drive loss is 1 - Idsat_aged / Idsat_fresh at VGS = VDS = VDD, the aged device carrying its stage's ten-year shift.
- An NMOS is past the knee where its ten-year AGE lies beyond the crossing of Eq. 11's two slopes, (P2/P1)^(1/(n1 - n2)), so that the second slope rules its shift.

The finding is stated on the NMOS loss, since every inverter's PMOS carries the same NBTI stress. The trade-off appears where the main driver's loss falls at every doubling of its size and the pre-driver's rises. The knee is the first size beyond which a doubling lowers the main driver's loss by less than it raises the pre-driver's. Both losses are taken relative to the inv_1 main driver's, as the chapter's Figure 14 compares them.

## Findings

| load (pF) | P | main NMOS loss falls | pre-driver NMOS loss rises | knee | knee within 2 to 4 |
|---|---|---|---|---|---|
| 0.01 | 1 | yes | yes | 2 | yes |
| 0.01 | 2 | yes | yes | 2 | yes |
| 0.01 | 20 | yes | yes | 2 | yes |
| 0.04 | 1 | yes | yes | 4 | yes |
| 0.04 | 2 | yes | yes | 4 | yes |
| 0.04 | 20 | yes | yes | 4 | yes |

## Results per load and P

### Load 0.01 pF, P = 1

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^1 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.567 | 2.526e+04 | 2.172e+05 | 28.79 | 41.35 | 2.956 | 0.7022 | 5.033 | no |
| 1 | main | inv_1 | 0.749 | 1.24e+04 | 4.426e+05 | 40.99 | 41.35 | 4.209 | 1.0000 | 5.033 | no |
| 2 | pre | inv_1 | 0.591 | 1.903e+04 | 2.884e+05 | 33.15 | 41.35 | 3.403 | 0.8086 | 5.033 | no |
| 2 | main | inv_2 | 0.646 | 1.812e+04 | 3.028e+05 | 33.96 | 41.35 | 3.487 | 0.8284 | 5.033 | no |
| 4 | pre | inv_1 | 0.633 | 1.319e+04 | 4.16e+05 | 39.75 | 41.35 | 4.082 | 0.9697 | 5.033 | no |
| 4 | main | inv_4 | 0.554 | 2.336e+04 | 2.348e+05 | 29.93 | 41.35 | 3.073 | 0.7301 | 5.033 | no |
| 8 | pre | inv_1 | 0.693 | 8591 | 6.387e+05 | 49.14 | 41.35 | 5.047 | 1.1990 | 5.033 | no |
| 8 | main | inv_8 | 0.501 | 2.877e+04 | 1.907e+05 | 26.99 | 41.35 | 2.770 | 0.6582 | 5.034 | no |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 2, within the chapter's 2 to 4.

### Load 0.01 pF, P = 2

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^2 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.627 | 7.658e+04 | 7.165e+04 | 16.57 | 41.35 | 1.701 | 0.4949 | 5.033 | no |
| 1 | main | inv_1 | 0.831 | 1.866e+04 | 2.941e+05 | 33.47 | 41.35 | 3.437 | 1.0000 | 5.033 | no |
| 2 | pre | inv_1 | 0.669 | 4.867e+04 | 1.127e+05 | 20.77 | 41.35 | 2.132 | 0.6204 | 5.033 | no |
| 2 | main | inv_2 | 0.726 | 3.752e+04 | 1.462e+05 | 23.65 | 41.35 | 2.427 | 0.7063 | 5.033 | no |
| 4 | pre | inv_1 | 0.735 | 2.703e+04 | 2.03e+05 | 27.84 | 41.35 | 2.858 | 0.8316 | 5.033 | no |
| 4 | main | inv_4 | 0.609 | 7.564e+04 | 7.254e+04 | 16.67 | 41.35 | 1.711 | 0.4979 | 5.033 | no |
| 8 | pre | inv_1 | 0.831 | 1.403e+04 | 3.91e+05 | 38.55 | 41.35 | 3.958 | 1.1518 | 5.033 | no |
| 8 | main | inv_8 | 0.532 | 1.478e+05 | 3.714e+04 | 11.94 | 41.35 | 1.225 | 0.3564 | 5.034 | no |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 2, within the chapter's 2 to 4.

### Load 0.01 pF, P = 20

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^20 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.837 | 5.946e+08 | 9.228 | 0.19 | 41.35 | 0.019 | 0.0161 | 5.033 | no |
| 1 | main | inv_1 | 0.967 | 1.535e+05 | 3.574e+04 | 11.71 | 41.35 | 1.202 | 1.0000 | 5.033 | no |
| 2 | pre | inv_1 | 0.921 | 1.565e+07 | 350.6 | 1.16 | 41.35 | 0.119 | 0.0991 | 5.033 | no |
| 2 | main | inv_2 | 0.909 | 8.449e+06 | 649.4 | 1.58 | 41.35 | 0.162 | 0.1349 | 5.033 | no |
| 4 | pre | inv_1 | 1.000 | 2.544e+05 | 2.156e+04 | 9.10 | 41.35 | 0.934 | 0.7769 | 5.033 | no |
| 4 | main | inv_4 | 0.761 | 1.37e+10 | 0.4004 | 0.04 | 41.35 | 0.004 | 0.0033 | 5.033 | no |
| 8 | pre | inv_1 | 1.000 | 4.179e+04 | 1.313e+05 | 22.41 | 41.35 | 2.300 | 1.9142 | 5.033 | no |
| 8 | main | inv_8 | 0.625 | 1.502e+14 | 3.653e-05 | 0.00 | 41.35 | 0.000 | 0.0000 | 5.034 | no |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 2, within the chapter's 2 to 4.

### Load 0.04 pF, P = 1

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^1 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.567 | 2.514e+04 | 2.183e+05 | 28.86 | 41.35 | 2.963 | 0.4334 | 5.033 | no |
| 1 | main | inv_1 | 0.861 | 4636 | 1.183e+06 | 66.53 | 41.35 | 6.836 | 1.0000 | 5.033 | no |
| 2 | pre | inv_1 | 0.591 | 1.898e+04 | 2.891e+05 | 33.19 | 41.35 | 3.408 | 0.4985 | 5.033 | no |
| 2 | main | inv_2 | 0.768 | 7576 | 7.243e+05 | 52.28 | 41.35 | 5.370 | 0.7855 | 5.033 | no |
| 4 | pre | inv_1 | 0.633 | 1.317e+04 | 4.168e+05 | 39.79 | 41.35 | 4.086 | 0.5976 | 5.033 | no |
| 4 | main | inv_4 | 0.645 | 1.095e+04 | 5.013e+05 | 43.59 | 41.35 | 4.477 | 0.6549 | 5.033 | no |
| 8 | pre | inv_1 | 0.693 | 8649 | 6.344e+05 | 48.97 | 41.35 | 5.030 | 0.7358 | 5.033 | no |
| 8 | main | inv_8 | 0.547 | 1.493e+04 | 3.675e+05 | 37.38 | 41.35 | 3.838 | 0.5615 | 5.034 | no |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 4, within the chapter's 2 to 4.

### Load 0.04 pF, P = 2

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^2 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.627 | 7.586e+04 | 7.233e+04 | 16.65 | 41.35 | 1.709 | 0.2695 | 5.033 | no |
| 1 | main | inv_1 | 0.931 | 5404 | 1.015e+06 | 61.72 | 41.35 | 6.341 | 1.0000 | 5.033 | no |
| 2 | pre | inv_1 | 0.669 | 4.851e+04 | 1.131e+05 | 20.81 | 41.35 | 2.136 | 0.3368 | 5.033 | no |
| 2 | main | inv_2 | 0.851 | 1.072e+04 | 5.119e+05 | 44.05 | 41.35 | 4.524 | 0.7133 | 5.033 | no |
| 4 | pre | inv_1 | 0.741 | 2.697e+04 | 2.034e+05 | 27.87 | 41.35 | 2.861 | 0.4512 | 5.033 | no |
| 4 | main | inv_4 | 0.730 | 2.264e+04 | 2.424e+05 | 30.41 | 41.35 | 3.122 | 0.4923 | 5.033 | no |
| 8 | pre | inv_1 | 0.837 | 1.419e+04 | 3.866e+05 | 38.33 | 41.35 | 3.936 | 0.6207 | 5.033 | no |
| 8 | main | inv_8 | 0.600 | 5.104e+04 | 1.075e+05 | 20.29 | 41.35 | 2.082 | 0.3283 | 5.034 | no |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 4, within the chapter's 2 to 4.

### Load 0.04 pF, P = 20

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^20 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.843 | 4.803e+08 | 11.42 | 0.21 | 41.35 | 0.021 | 0.0046 | 5.033 | no |
| 1 | main | inv_1 | 0.990 | 1.009e+04 | 5.438e+05 | 45.38 | 41.35 | 4.661 | 1.0000 | 5.033 | no |
| 2 | pre | inv_1 | 0.921 | 1.563e+07 | 351.1 | 1.16 | 41.35 | 0.119 | 0.0256 | 5.033 | no |
| 2 | main | inv_2 | 0.970 | 6.435e+04 | 8.526e+04 | 18.07 | 41.35 | 1.855 | 0.3980 | 5.033 | no |
| 4 | pre | inv_1 | 1.000 | 2.553e+05 | 2.149e+04 | 9.08 | 41.35 | 0.932 | 0.2000 | 5.033 | no |
| 4 | main | inv_4 | 0.905 | 5.457e+06 | 1006 | 1.97 | 41.35 | 0.202 | 0.0433 | 5.033 | no |
| 8 | pre | inv_1 | 1.000 | 4.338e+04 | 1.265e+05 | 22.00 | 41.35 | 2.258 | 0.4844 | 5.033 | no |
| 8 | main | inv_8 | 0.741 | 2.492e+10 | 0.2202 | 0.03 | 41.35 | 0.003 | 0.0006 | 5.034 | no |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 4, within the chapter's 2 to 4.

## Devices past their knee

No NMOS reaches its knee in ten years.

## Dynamic-stress correction

Without the correction each NMOS shift is the quasi-static Eq. 11. Over the two edge windows of a period we split the time Eq. 9 counts, tau_c, into hot-hole time tau_h and hot-electron time tau_e by the profile's [hci.dynamic]. The holds are static and add to neither class. The neutralised share nu = min(tau_h, tau_e) / tau_c loses the saturation of Eq. 11, so the corrected shift is dVth_n = (1 - nu) dP(AGE) + nu P1 AGE^n1. nu does not depend on P.

The corrected loss is simulated as the uncorrected one, the aged NMOS carrying the corrected shift. The local slope is d ln dVth_n / d ln AGE at the stage's ten-year AGE. An NMOS is quasi-saturated (section 2.5) where its local slope lies nearer n2 than n1.

### Load 0.01 pF, P = 2

| stage | size | nu | NMOS loss (%) | NMOS loss corrected (%) | local slope | local slope corrected | quasi-saturated | quasi-saturated corrected |
|---|---|---|---|---|---|---|---|---|
| pre | 1 | 0.2306 | 1.701 | 1.701 | 0.499 | 0.499 | no | no |
| pre | 2 | 0.1986 | 2.132 | 2.133 | 0.498 | 0.499 | no | no |
| pre | 4 | 0.1586 | 2.858 | 2.860 | 0.497 | 0.498 | no | no |
| pre | 8 | 0.1090 | 3.958 | 3.961 | 0.495 | 0.496 | no | no |
| main | 1 | 0.0855 | 3.437 | 3.438 | 0.496 | 0.497 | no | no |
| main | 2 | 0.1393 | 2.427 | 2.428 | 0.498 | 0.498 | no | no |
| main | 4 | 0.2106 | 1.711 | 1.712 | 0.499 | 0.499 | no | no |
| main | 8 | 0.2653 | 1.225 | 1.225 | 0.499 | 0.499 | no | no |

| NMOS losses | main NMOS loss falls | pre-driver NMOS loss rises | knee | knee within 2 to 4 |
|---|---|---|---|---|
| without the correction | yes | yes | 2 | yes |
| with the correction | yes | yes | 2 | yes |

- Without the correction, on this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 2, within the chapter's 2 to 4.
- With the correction, on this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 2, within the chapter's 2 to 4.

The chapter's 2-to-4 knee survives the correction, staying at 2. No NMOS is past its knee here, so there is no quasi-saturation for the correction to keep.

### Load 0.04 pF, P = 2

| stage | size | nu | NMOS loss (%) | NMOS loss corrected (%) | local slope | local slope corrected | quasi-saturated | quasi-saturated corrected |
|---|---|---|---|---|---|---|---|---|
| pre | 1 | 0.2307 | 1.709 | 1.709 | 0.499 | 0.499 | no | no |
| pre | 2 | 0.1989 | 2.136 | 2.137 | 0.498 | 0.499 | no | no |
| pre | 4 | 0.1594 | 2.861 | 2.863 | 0.497 | 0.498 | no | no |
| pre | 8 | 0.1120 | 3.936 | 3.939 | 0.496 | 0.496 | no | no |
| main | 1 | 0.0285 | 6.341 | 6.344 | 0.490 | 0.491 | no | no |
| main | 2 | 0.0605 | 4.524 | 4.526 | 0.494 | 0.495 | no | no |
| main | 4 | 0.1263 | 3.122 | 3.123 | 0.497 | 0.497 | no | no |
| main | 8 | 0.2030 | 2.082 | 2.083 | 0.498 | 0.499 | no | no |

| NMOS losses | main NMOS loss falls | pre-driver NMOS loss rises | knee | knee within 2 to 4 |
|---|---|---|---|---|
| without the correction | yes | yes | 4 | yes |
| with the correction | yes | yes | 4 | yes |

- Without the correction, on this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 4, within the chapter's 2 to 4.
- With the correction, on this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 4, within the chapter's 2 to 4.

The chapter's 2-to-4 knee survives the correction, staying at 4. No NMOS is past its knee here, so there is no quasi-saturation for the correction to keep.

## Plots

VGS ratio, duty factor and NMOS loss against the main driver's size, a row per load. Solid lines are the main driver, dashed lines the pre-driver.

![figures against size](study_drivers_ci_figures.png)

The Rage waveform of each stage's NMOS with the main driver at size 2.

![Rage waveforms](study_drivers_ci_rage.png)

## Second method

The second method queries the device table at VGS - dVth for each device's aged drive current. Its error is (simulated - table) / simulated, in %.

| device | rows | mean error (%) | largest \|error\| (%) |
|---|---|---|---|
| NMOS | 48 | -1.86 | 2.81 |
| PMOS | 48 | -0.254 | 0.254 |

The largest error is -2.81 %, on the NMOS of load 0.01 pF, P = 20, size 8, main, where the simulated loss is 3.844e-05 % and the table's 3.952e-05 %.

![second method errors](study_drivers_ci_errors.png)
