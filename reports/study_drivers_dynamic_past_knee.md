# Driver study on profile dynamic_past_knee: make dynamic of 2026-12-21 at commit 2bd0129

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
| 0.01 | 2 | yes | yes | none | no |
| 0.01 | 20 | yes | yes | 2 | yes |
| 0.04 | 1 | yes | yes | 4 | yes |
| 0.04 | 2 | yes | yes | none | no |
| 0.04 | 20 | yes | yes | 4 | yes |

## Results per load and P

### Load 0.01 pF, P = 1

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^1 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.567 | 2.526e+04 | 2.172e+05 | 40.06 | 41.35 | 4.113 | 0.9155 | 5.033 | yes |
| 1 | main | inv_1 | 0.749 | 1.24e+04 | 4.426e+05 | 43.75 | 41.35 | 4.493 | 1.0000 | 5.033 | yes |
| 2 | pre | inv_1 | 0.591 | 1.903e+04 | 2.884e+05 | 41.53 | 41.35 | 4.265 | 0.9493 | 5.033 | yes |
| 2 | main | inv_2 | 0.646 | 1.812e+04 | 3.028e+05 | 41.79 | 41.35 | 4.291 | 0.9551 | 5.033 | yes |
| 4 | pre | inv_1 | 0.633 | 1.319e+04 | 4.16e+05 | 43.43 | 41.35 | 4.460 | 0.9927 | 5.033 | yes |
| 4 | main | inv_4 | 0.554 | 2.336e+04 | 2.348e+05 | 40.47 | 41.35 | 4.155 | 0.9249 | 5.033 | yes |
| 8 | pre | inv_1 | 0.693 | 8591 | 6.387e+05 | 45.64 | 41.35 | 4.688 | 1.0434 | 5.033 | yes |
| 8 | main | inv_8 | 0.501 | 2.877e+04 | 1.907e+05 | 39.37 | 41.35 | 4.043 | 0.8999 | 5.034 | yes |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 2, within the chapter's 2 to 4.

### Load 0.01 pF, P = 2

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^2 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.627 | 7.658e+04 | 7.165e+04 | 34.03 | 41.35 | 3.494 | 0.8172 | 5.033 | yes |
| 1 | main | inv_1 | 0.831 | 1.866e+04 | 2.941e+05 | 41.64 | 41.35 | 4.276 | 1.0000 | 5.033 | yes |
| 2 | pre | inv_1 | 0.669 | 4.867e+04 | 1.127e+05 | 36.56 | 41.35 | 3.754 | 0.8779 | 5.033 | yes |
| 2 | main | inv_2 | 0.726 | 3.752e+04 | 1.462e+05 | 37.96 | 41.35 | 3.898 | 0.9117 | 5.033 | yes |
| 4 | pre | inv_1 | 0.735 | 2.703e+04 | 2.03e+05 | 39.70 | 41.35 | 4.077 | 0.9535 | 5.033 | yes |
| 4 | main | inv_4 | 0.609 | 7.564e+04 | 7.254e+04 | 34.10 | 41.35 | 3.501 | 0.8189 | 5.033 | yes |
| 8 | pre | inv_1 | 0.831 | 1.403e+04 | 3.91e+05 | 43.11 | 41.35 | 4.427 | 1.0354 | 5.033 | yes |
| 8 | main | inv_8 | 0.532 | 1.478e+05 | 3.714e+04 | 30.16 | 41.35 | 3.096 | 0.7242 | 5.034 | yes |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; no doubling up to 8 lowers the main driver's loss by less than it raises the pre-driver's, so there is no knee where the chapter puts one at 2 to 4.

### Load 0.01 pF, P = 20

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^20 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.837 | 5.946e+08 | 9.228 | 0.94 | 41.35 | 0.096 | 0.0314 | 5.033 | no |
| 1 | main | inv_1 | 0.967 | 1.535e+05 | 3.574e+04 | 29.93 | 41.35 | 3.072 | 1.0000 | 5.033 | yes |
| 2 | pre | inv_1 | 0.921 | 1.565e+07 | 350.6 | 5.61 | 41.35 | 0.576 | 0.1874 | 5.033 | no |
| 2 | main | inv_2 | 0.909 | 8.449e+06 | 649.4 | 7.48 | 41.35 | 0.768 | 0.2499 | 5.033 | no |
| 4 | pre | inv_1 | 1.000 | 2.544e+05 | 2.156e+04 | 26.77 | 41.35 | 2.748 | 0.8944 | 5.033 | yes |
| 4 | main | inv_4 | 0.761 | 1.37e+10 | 0.4004 | 0.20 | 41.35 | 0.020 | 0.0065 | 5.033 | no |
| 8 | pre | inv_1 | 1.000 | 4.179e+04 | 1.313e+05 | 37.38 | 41.35 | 3.839 | 1.2494 | 5.033 | yes |
| 8 | main | inv_8 | 0.625 | 1.502e+14 | 3.653e-05 | 0.00 | 41.35 | 0.000 | 0.0001 | 5.034 | no |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 2, within the chapter's 2 to 4.

### Load 0.04 pF, P = 1

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^1 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.567 | 2.514e+04 | 2.183e+05 | 40.08 | 41.35 | 4.116 | 0.8200 | 5.033 | yes |
| 1 | main | inv_1 | 0.861 | 4636 | 1.183e+06 | 48.87 | 41.35 | 5.020 | 1.0000 | 5.033 | yes |
| 2 | pre | inv_1 | 0.591 | 1.898e+04 | 2.891e+05 | 41.55 | 41.35 | 4.267 | 0.8500 | 5.033 | yes |
| 2 | main | inv_2 | 0.768 | 7576 | 7.243e+05 | 46.30 | 41.35 | 4.755 | 0.9472 | 5.033 | yes |
| 4 | pre | inv_1 | 0.633 | 1.317e+04 | 4.168e+05 | 43.44 | 41.35 | 4.461 | 0.8887 | 5.033 | yes |
| 4 | main | inv_4 | 0.645 | 1.095e+04 | 5.013e+05 | 44.39 | 41.35 | 4.559 | 0.9082 | 5.033 | yes |
| 8 | pre | inv_1 | 0.693 | 8649 | 6.344e+05 | 45.61 | 41.35 | 4.684 | 0.9332 | 5.033 | yes |
| 8 | main | inv_8 | 0.547 | 1.493e+04 | 3.675e+05 | 42.79 | 41.35 | 4.394 | 0.8754 | 5.034 | yes |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 4, within the chapter's 2 to 4.

### Load 0.04 pF, P = 2

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^2 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.627 | 7.586e+04 | 7.233e+04 | 34.09 | 41.35 | 3.500 | 0.7089 | 5.033 | yes |
| 1 | main | inv_1 | 0.931 | 5404 | 1.015e+06 | 48.06 | 41.35 | 4.937 | 1.0000 | 5.033 | yes |
| 2 | pre | inv_1 | 0.669 | 4.851e+04 | 1.131e+05 | 36.58 | 41.35 | 3.756 | 0.7608 | 5.033 | yes |
| 2 | main | inv_2 | 0.851 | 1.072e+04 | 5.119e+05 | 44.50 | 41.35 | 4.570 | 0.9258 | 5.033 | yes |
| 4 | pre | inv_1 | 0.741 | 2.697e+04 | 2.034e+05 | 39.71 | 41.35 | 4.078 | 0.8261 | 5.033 | yes |
| 4 | main | inv_4 | 0.730 | 2.264e+04 | 2.424e+05 | 40.63 | 41.35 | 4.172 | 0.8452 | 5.033 | yes |
| 8 | pre | inv_1 | 0.837 | 1.419e+04 | 3.866e+05 | 43.05 | 41.35 | 4.421 | 0.8956 | 5.033 | yes |
| 8 | main | inv_8 | 0.600 | 5.104e+04 | 1.075e+05 | 36.30 | 41.35 | 3.727 | 0.7550 | 5.034 | yes |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; no doubling up to 8 lowers the main driver's loss by less than it raises the pre-driver's, so there is no knee where the chapter puts one at 2 to 4.

### Load 0.04 pF, P = 20

| size | stage | cell | VGS ratio | duty factor | NMOS AGE (V^20 s) | dVth NMOS (mV) | dVth PMOS (mV) | NMOS loss (%) | NMOS loss / inv_1 main's | PMOS loss (%) | NMOS past the knee |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pre | inv_1 | 0.843 | 4.803e+08 | 11.42 | 1.05 | 41.35 | 0.107 | 0.0233 | 5.033 | no |
| 1 | main | inv_1 | 0.990 | 1.009e+04 | 5.438e+05 | 44.81 | 41.35 | 4.602 | 1.0000 | 5.033 | yes |
| 2 | pre | inv_1 | 0.921 | 1.563e+07 | 351.1 | 5.62 | 41.35 | 0.576 | 0.1252 | 5.033 | no |
| 2 | main | inv_2 | 0.970 | 6.435e+04 | 8.526e+04 | 35.01 | 41.35 | 3.595 | 0.7812 | 5.033 | yes |
| 4 | pre | inv_1 | 1.000 | 2.553e+05 | 2.149e+04 | 26.75 | 41.35 | 2.746 | 0.5966 | 5.033 | yes |
| 4 | main | inv_4 | 0.905 | 5.457e+06 | 1006 | 9.12 | 41.35 | 0.935 | 0.2032 | 5.033 | no |
| 8 | pre | inv_1 | 1.000 | 4.338e+04 | 1.265e+05 | 37.18 | 41.35 | 3.818 | 0.8296 | 5.033 | yes |
| 8 | main | inv_8 | 0.741 | 2.492e+10 | 0.2202 | 0.15 | 41.35 | 0.015 | 0.0032 | 5.034 | no |

On this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 4, within the chapter's 2 to 4.

## Devices past their knee

- inv_1 pre NMOS at load 0.01 pF, P = 1, size 1: AGE 2.172e+05 V^1 s
- inv_1 pre NMOS at load 0.01 pF, P = 2, size 1: AGE 7.165e+04 V^2 s
- inv_1 main NMOS at load 0.01 pF, P = 1, size 1: AGE 4.426e+05 V^1 s
- inv_1 main NMOS at load 0.01 pF, P = 2, size 1: AGE 2.941e+05 V^2 s
- inv_1 main NMOS at load 0.01 pF, P = 20, size 1: AGE 3.574e+04 V^20 s
- inv_1 pre NMOS at load 0.01 pF, P = 1, size 2: AGE 2.884e+05 V^1 s
- inv_1 pre NMOS at load 0.01 pF, P = 2, size 2: AGE 1.127e+05 V^2 s
- inv_2 main NMOS at load 0.01 pF, P = 1, size 2: AGE 3.028e+05 V^1 s
- inv_2 main NMOS at load 0.01 pF, P = 2, size 2: AGE 1.462e+05 V^2 s
- inv_1 pre NMOS at load 0.01 pF, P = 1, size 4: AGE 4.16e+05 V^1 s
- inv_1 pre NMOS at load 0.01 pF, P = 2, size 4: AGE 2.03e+05 V^2 s
- inv_1 pre NMOS at load 0.01 pF, P = 20, size 4: AGE 2.156e+04 V^20 s
- inv_4 main NMOS at load 0.01 pF, P = 1, size 4: AGE 2.348e+05 V^1 s
- inv_4 main NMOS at load 0.01 pF, P = 2, size 4: AGE 7.254e+04 V^2 s
- inv_1 pre NMOS at load 0.01 pF, P = 1, size 8: AGE 6.387e+05 V^1 s
- inv_1 pre NMOS at load 0.01 pF, P = 2, size 8: AGE 3.91e+05 V^2 s
- inv_1 pre NMOS at load 0.01 pF, P = 20, size 8: AGE 1.313e+05 V^20 s
- inv_8 main NMOS at load 0.01 pF, P = 1, size 8: AGE 1.907e+05 V^1 s
- inv_8 main NMOS at load 0.01 pF, P = 2, size 8: AGE 3.714e+04 V^2 s
- inv_1 pre NMOS at load 0.04 pF, P = 1, size 1: AGE 2.183e+05 V^1 s
- inv_1 pre NMOS at load 0.04 pF, P = 2, size 1: AGE 7.233e+04 V^2 s
- inv_1 main NMOS at load 0.04 pF, P = 1, size 1: AGE 1.183e+06 V^1 s
- inv_1 main NMOS at load 0.04 pF, P = 2, size 1: AGE 1.015e+06 V^2 s
- inv_1 main NMOS at load 0.04 pF, P = 20, size 1: AGE 5.438e+05 V^20 s
- inv_1 pre NMOS at load 0.04 pF, P = 1, size 2: AGE 2.891e+05 V^1 s
- inv_1 pre NMOS at load 0.04 pF, P = 2, size 2: AGE 1.131e+05 V^2 s
- inv_2 main NMOS at load 0.04 pF, P = 1, size 2: AGE 7.243e+05 V^1 s
- inv_2 main NMOS at load 0.04 pF, P = 2, size 2: AGE 5.119e+05 V^2 s
- inv_2 main NMOS at load 0.04 pF, P = 20, size 2: AGE 8.526e+04 V^20 s
- inv_1 pre NMOS at load 0.04 pF, P = 1, size 4: AGE 4.168e+05 V^1 s
- inv_1 pre NMOS at load 0.04 pF, P = 2, size 4: AGE 2.034e+05 V^2 s
- inv_1 pre NMOS at load 0.04 pF, P = 20, size 4: AGE 2.149e+04 V^20 s
- inv_4 main NMOS at load 0.04 pF, P = 1, size 4: AGE 5.013e+05 V^1 s
- inv_4 main NMOS at load 0.04 pF, P = 2, size 4: AGE 2.424e+05 V^2 s
- inv_1 pre NMOS at load 0.04 pF, P = 1, size 8: AGE 6.344e+05 V^1 s
- inv_1 pre NMOS at load 0.04 pF, P = 2, size 8: AGE 3.866e+05 V^2 s
- inv_1 pre NMOS at load 0.04 pF, P = 20, size 8: AGE 1.265e+05 V^20 s
- inv_8 main NMOS at load 0.04 pF, P = 1, size 8: AGE 3.675e+05 V^1 s
- inv_8 main NMOS at load 0.04 pF, P = 2, size 8: AGE 1.075e+05 V^2 s

## Dynamic-stress correction

Without the correction each NMOS shift is the quasi-static Eq. 11. Over the two edge windows of a period we split the time Eq. 9 counts, tau_c, into hot-hole time tau_h and hot-electron time tau_e by the profile's [hci.dynamic]. The holds are static and add to neither class. The neutralised share nu = min(tau_h, tau_e) / tau_c loses the saturation of Eq. 11, so the corrected shift is dVth_n = (1 - nu) dP(AGE) + nu P1 AGE^n1. nu does not depend on P.

The corrected loss is simulated as the uncorrected one, the aged NMOS carrying the corrected shift. The local slope is d ln dVth_n / d ln AGE at the stage's ten-year AGE. An NMOS is quasi-saturated (section 2.5) where its local slope lies nearer n2 than n1.

### Load 0.01 pF, P = 2

| stage | size | nu | NMOS loss (%) | NMOS loss corrected (%) | local slope | local slope corrected | quasi-saturated | quasi-saturated corrected |
|---|---|---|---|---|---|---|---|---|
| pre | 1 | 0.2306 | 3.494 | 4.655 | 0.167 | 0.308 | yes | no |
| pre | 2 | 0.1986 | 3.754 | 5.133 | 0.149 | 0.294 | yes | yes |
| pre | 4 | 0.1586 | 4.077 | 5.707 | 0.132 | 0.279 | yes | yes |
| pre | 8 | 0.1090 | 4.427 | 6.117 | 0.120 | 0.255 | yes | yes |
| main | 1 | 0.0855 | 4.276 | 5.387 | 0.125 | 0.227 | yes | yes |
| main | 2 | 0.1393 | 3.898 | 5.052 | 0.141 | 0.262 | yes | yes |
| main | 4 | 0.2106 | 3.501 | 4.570 | 0.167 | 0.298 | yes | yes |
| main | 8 | 0.2653 | 3.096 | 3.903 | 0.202 | 0.326 | yes | no |

| NMOS losses | main NMOS loss falls | pre-driver NMOS loss rises | knee | knee within 2 to 4 |
|---|---|---|---|---|
| without the correction | yes | yes | none | no |
| with the correction | yes | yes | 1 | no |

- Without the correction, on this profile the main driver's NMOS loss falls with size and the pre-driver's rises; no doubling up to 8 lowers the main driver's loss by less than it raises the pre-driver's, so there is no knee where the chapter puts one at 2 to 4.
- With the correction, on this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 1, outside the chapter's 2 to 4.

There is no 2-to-4 knee either without the correction (no knee) or with it (the knee at 1). Quasi-saturation survives the correction on 6 of the 8 quasi-saturated NMOS past the knee and is lost on the pre-driver at size 1 and the main driver at size 8.

### Load 0.04 pF, P = 2

| stage | size | nu | NMOS loss (%) | NMOS loss corrected (%) | local slope | local slope corrected | quasi-saturated | quasi-saturated corrected |
|---|---|---|---|---|---|---|---|---|
| pre | 1 | 0.2307 | 3.500 | 4.669 | 0.167 | 0.308 | yes | no |
| pre | 2 | 0.1989 | 3.756 | 5.139 | 0.149 | 0.295 | yes | yes |
| pre | 4 | 0.1594 | 4.078 | 5.719 | 0.132 | 0.279 | yes | yes |
| pre | 8 | 0.1120 | 4.421 | 6.145 | 0.120 | 0.257 | yes | yes |
| main | 1 | 0.0285 | 4.937 | 5.712 | 0.109 | 0.172 | yes | yes |
| main | 2 | 0.0605 | 4.570 | 5.673 | 0.116 | 0.209 | yes | yes |
| main | 4 | 0.1263 | 4.172 | 5.626 | 0.128 | 0.259 | yes | yes |
| main | 8 | 0.2030 | 3.727 | 5.090 | 0.151 | 0.296 | yes | yes |

| NMOS losses | main NMOS loss falls | pre-driver NMOS loss rises | knee | knee within 2 to 4 |
|---|---|---|---|---|
| without the correction | yes | yes | none | no |
| with the correction | yes | yes | 1 | no |

- Without the correction, on this profile the main driver's NMOS loss falls with size and the pre-driver's rises; no doubling up to 8 lowers the main driver's loss by less than it raises the pre-driver's, so there is no knee where the chapter puts one at 2 to 4.
- With the correction, on this profile the main driver's NMOS loss falls with size and the pre-driver's rises; the knee is at 1, outside the chapter's 2 to 4.

There is no 2-to-4 knee either without the correction (no knee) or with it (the knee at 1). Quasi-saturation survives the correction on 7 of the 8 quasi-saturated NMOS past the knee and is lost on the pre-driver at size 1.

## Plots

VGS ratio, duty factor and NMOS loss against the main driver's size, a row per load. Solid lines are the main driver, dashed lines the pre-driver.

![figures against size](study_drivers_dynamic_past_knee_figures.png)

The Rage waveform of each stage's NMOS with the main driver at size 2.

![Rage waveforms](study_drivers_dynamic_past_knee_rage.png)

## Second method

The second method queries the device table at VGS - dVth for each device's aged drive current. Its error is (simulated - table) / simulated, in %.

| device | rows | mean error (%) | largest \|error\| (%) |
|---|---|---|---|
| NMOS | 48 | -1.76 | 2.81 |
| PMOS | 48 | -0.254 | 0.254 |

The largest error is -2.81 %, on the NMOS of load 0.01 pF, P = 20, size 8, main, where the simulated loss is 0.0001922 % and the table's 0.0001976 %.

![second method errors](study_drivers_dynamic_past_knee_errors.png)
