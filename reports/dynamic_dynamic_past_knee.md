# Dynamic-stress correction, dynamic_past_knee__tt_025C_1v80: make dynamic of 2026-12-21 at commit 2bd0129

| run | profile | timing corner | figures | ledger |
|---|---|---|---|---|
| make dynamic of 2026-12-21 at commit 2bd0129 | dynamic_past_knee (`tests/cases/profiles/dynamic_past_knee.toml`) | tt_025C_1v80 | `build/aged/dynamic_past_knee__tt_025C_1v80/dynamic.json` | `build/aged/dynamic_past_knee__tt_025C_1v80/ledger.csv` |

## Design

We integrate the NMOS hot-carrier shift quasi-statically, by Eq. 9 and Eq. 11 of the chapter "Transistor Degradations in Very Large-Scale-Integrated CMOS Technologies". The document "Recent progress in understanding hot-carrier degradation: new assignments for modeling investigations?" finds in its section on dynamic stressing that holes injected at low gate voltage leave positive charge that slows the damage under static stress. Under dynamic stress, electrons injected at high gate voltage in the same cycle neutralise that charge. We correct the shift for this as follows.

- Each instant of an NMOS's edges that Eq. 9 counts (VDS > VDSAT and VGS > Vth) is hot-hole where VGS/VDS <= r_h and VDS >= v_h, and hot-electron where VGS/VDS >= r_e. This profile has r_h = 0.5, r_e = 1 and v_h = 1.2 V.
- tau_h, tau_e and tau_c are the walk's times of the hot-hole instants, the hot-electron instants and all counted instants, each edge taken by its weight in the walk. Held states are static and add to no class.
- The neutralised share is nu = min(tau_h, tau_e) / tau_c. It is at most 1/2, as the two classes share the counted time.
- The corrected shift is dVth_n = (1 - nu) dP(AGE) + nu P1 AGE^n1, where dP is Eq. 11. The profile's shift has two slopes, so the neutralised share loses Eq. 11's saturation.
- Each delay and transition is simulated on the aged netlists without and with the correction at the profile's point, input slew 0.1 ns (index_1) and load 0.01 pF (index_2).

## Shift per NMOS

From `dynamic.json`. Each figure agrees with `ledger.csv`, and each NMOS's times are the weighted sums of its edges'. Times are per walk. The change is that of the corrected shift over the quasi-static one.

| cell | device | tau_h (ps) | tau_e (ps) | tau_c (ps) | nu | AGE | dVth without (mV) | dVth with (mV) | change (%) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | X0 | 17.616 | 54.687 | 121.304 | 0.1452 | 2.589e+05 V^2 s | 40.974 | 57.931 | +41.39 |
| sky130_fd_sc_hd__a2bb2oi_1 | X3 | 75.685 | 102.792 | 308.483 | 0.2453 | 4.444e+04 V^2 s | 31.245 | 39.612 | +26.78 |
| sky130_fd_sc_hd__a2bb2oi_1 | X5 | 54.003 | 718.240 | 1041.397 | 0.0519 | 1.203e+05 V^2 s | 36.912 | 40.574 | +9.92 |
| sky130_fd_sc_hd__a2bb2oi_1 | X6 | 86.889 | 414.362 | 807.275 | 0.1076 | 2.144e+05 V^2 s | 39.988 | 51.132 | +27.87 |
| sky130_fd_sc_hd__a2bb2oi_1 | X7 | 0.000 | 221.468 | 308.663 | 0.0000 | 9367 V^2 s | 21.370 | 21.370 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | X9 | 67.780 | 115.790 | 337.507 | 0.2008 | 5.568e+04 V^2 s | 32.578 | 40.725 | +25.01 |

## Delays at the profile's point (0.1 ns, 0.01 pF)

Each table of each arc, simulated on the aged netlists without and with the correction. A change in % is given where the value without the correction is at least 10 ps, the EOL report's floor at this input slew.

| cell | arc | table | without (ps) | with (ps) | change (ps) | change (%) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 225.745 | 227.083 | +1.338 | +0.59 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 300.366 | 301.097 | +0.731 | +0.24 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 75.963 | 76.617 | +0.654 | +0.86 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 285.497 | 285.417 | -0.080 | -0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 225.293 | 226.628 | +1.335 | +0.59 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 223.069 | 223.830 | +0.761 | +0.34 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 70.377 | 70.983 | +0.606 | +0.86 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 197.563 | 197.570 | +0.007 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 225.745 | 227.083 | +1.338 | +0.59 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 300.366 | 301.097 | +0.731 | +0.24 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 75.963 | 76.617 | +0.654 | +0.86 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 285.497 | 285.417 | -0.080 | -0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 225.509 | 226.849 | +1.340 | +0.59 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 276.624 | 277.393 | +0.769 | +0.28 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 70.291 | 70.902 | +0.611 | +0.87 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 268.537 | 268.540 | +0.003 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 211.060 | 212.422 | +1.362 | +0.65 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 294.449 | 295.196 | +0.747 | +0.25 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 75.978 | 76.648 | +0.670 | +0.88 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 285.328 | 285.247 | -0.081 | -0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 210.602 | 211.962 | +1.360 | +0.65 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 216.979 | 217.756 | +0.777 | +0.36 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 70.389 | 71.017 | +0.628 | +0.89 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 197.359 | 197.357 | -0.002 | -0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 211.060 | 212.422 | +1.362 | +0.65 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 294.449 | 295.196 | +0.747 | +0.25 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 75.978 | 76.648 | +0.670 | +0.88 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 285.328 | 285.247 | -0.081 | -0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 210.824 | 212.188 | +1.364 | +0.65 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 270.691 | 271.478 | +0.787 | +0.29 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 70.306 | 70.924 | +0.619 | +0.88 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 268.359 | 268.370 | +0.011 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 120.498 | 120.749 | +0.251 | +0.21 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 297.408 | 297.376 | -0.032 | -0.01 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 98.611 | 98.910 | +0.299 | +0.30 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 285.339 | 285.258 | -0.081 | -0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 120.498 | 120.749 | +0.251 | +0.21 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 297.407 | 297.375 | -0.032 | -0.01 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 98.611 | 98.910 | +0.299 | +0.30 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 285.339 | 285.257 | -0.082 | -0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 120.498 | 120.749 | +0.251 | +0.21 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 297.408 | 297.376 | -0.032 | -0.01 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 98.611 | 98.910 | +0.299 | +0.30 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 285.339 | 285.258 | -0.081 | -0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 120.485 | 120.736 | +0.251 | +0.21 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 296.806 | 296.771 | -0.035 | -0.01 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 98.491 | 98.789 | +0.298 | +0.30 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 284.916 | 284.833 | -0.083 | -0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 121.510 | 121.993 | +0.483 | +0.40 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 278.081 | 278.094 | +0.013 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 98.542 | 98.815 | +0.273 | +0.28 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 268.363 | 268.366 | +0.003 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 121.510 | 121.993 | +0.483 | +0.40 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 278.080 | 278.093 | +0.013 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 98.542 | 98.814 | +0.273 | +0.28 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 268.362 | 268.366 | +0.004 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 121.510 | 121.993 | +0.483 | +0.40 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 278.081 | 278.094 | +0.013 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 98.542 | 98.815 | +0.273 | +0.28 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 268.363 | 268.366 | +0.003 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 121.499 | 121.982 | +0.483 | +0.40 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 277.491 | 277.501 | +0.010 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 98.431 | 98.701 | +0.270 | +0.27 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 267.934 | 267.936 | +0.002 | +0.00 |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 82.497 | 84.070 | +1.573 | +1.91 |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 144.028 | 144.066 | +0.038 | +0.03 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 56.790 | 57.246 | +0.456 | +0.80 |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 126.304 | 126.304 | +0.000 | +0.00 |

## nu over the NMOS

6 NMOS in 2 cells, nu from 0.0000 to 0.2453. Cells are stacked.

![nu per NMOS](dynamic_dynamic_past_knee_nu.png)

## Finding

Edges on which an NMOS sees both injections, with those NMOS:

- sky130_fd_sc_hd__inv_1: A rise (X0)
- sky130_fd_sc_hd__a2bb2oi_1: A2_N rise, A1_N=0 B1=0 B2=0 (X3); A2_N rise, A1_N=0 B1=1 B2=0 (X3); A2_N rise, A1_N=0 B1=0 B2=1 (X3); A2_N rise, A1_N=0 B1=1 B2=1 (X3); B2 rise, A1_N=1 A2_N=0 B1=1 (X5); B2 rise, A1_N=1 A2_N=1 B1=1 (X5); B2 rise, A1_N=0 A2_N=1 B1=1 (X5); A1_N fall, A2_N=0 B1=0 B2=0 (X6); A2_N fall, A1_N=0 B1=0 B2=0 (X6); A1_N fall, A2_N=0 B1=1 B2=0 (X6); A2_N fall, A1_N=0 B1=1 B2=0 (X6); A1_N fall, A2_N=0 B1=0 B2=1 (X6); A2_N fall, A1_N=0 B1=0 B2=1 (X6); A1_N rise, A2_N=0 B1=0 B2=0 (X9); A1_N rise, A2_N=0 B1=1 B2=0 (X9); A1_N rise, A2_N=0 B1=0 B2=1 (X9); A1_N rise, A2_N=0 B1=1 B2=1 (X9)

Cells in which no NMOS sees both injections on any edge: none.

NMOS in the cells above that see both injections on no edge: sky130_fd_sc_hd__a2bb2oi_1 X7 (nu = 0.0000).

The correction raises the shift most on sky130_fd_sc_hd__inv_1 X0, by 41.39 % at nu = 0.1452. The largest delay change is +1.573 ps, on sky130_fd_sc_hd__inv_1 A->Y cell_fall.
