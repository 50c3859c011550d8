# Dynamic-stress correction, ci__tt_025C_1v80: make signoff and make paths of 2026-12-21 at commit e94d546

| run | profile | timing corner | figures | ledger |
|---|---|---|---|---|
| make signoff and make paths of 2026-12-21 at commit e94d546 | ci (`profiles/ci.toml`) | tt_025C_1v80 | `build/aged/ci__tt_025C_1v80/dynamic.json` | `build/aged/ci__tt_025C_1v80/ledger.csv` |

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
| sky130_fd_sc_hd__inv_1 | X0 | 17.616 | 54.687 | 121.304 | 0.1452 | 2.589e+05 V^2 s | 31.419 | 31.437 | +0.06 |
| sky130_fd_sc_hd__inv_8 | X2 | 16.714 | 19.305 | 63.094 | 0.2649 | 4.894e+04 V^2 s | 13.702 | 13.706 | +0.03 |
| sky130_fd_sc_hd__inv_8 | X3 | 16.714 | 19.305 | 63.094 | 0.2649 | 4.894e+04 V^2 s | 13.702 | 13.706 | +0.03 |
| sky130_fd_sc_hd__inv_8 | X6 | 16.714 | 19.305 | 63.094 | 0.2649 | 4.895e+04 V^2 s | 13.702 | 13.706 | +0.03 |
| sky130_fd_sc_hd__inv_8 | X8 | 16.714 | 19.305 | 63.094 | 0.2649 | 4.894e+04 V^2 s | 13.702 | 13.706 | +0.03 |
| sky130_fd_sc_hd__inv_8 | X11 | 16.714 | 19.305 | 63.094 | 0.2649 | 4.894e+04 V^2 s | 13.702 | 13.706 | +0.03 |
| sky130_fd_sc_hd__inv_8 | X12 | 16.714 | 19.305 | 63.094 | 0.2649 | 4.894e+04 V^2 s | 13.702 | 13.706 | +0.03 |
| sky130_fd_sc_hd__inv_8 | X13 | 16.714 | 19.305 | 63.094 | 0.2649 | 4.894e+04 V^2 s | 13.702 | 13.706 | +0.03 |
| sky130_fd_sc_hd__inv_8 | X15 | 16.714 | 19.305 | 63.094 | 0.2649 | 4.895e+04 V^2 s | 13.702 | 13.706 | +0.03 |
| sky130_fd_sc_hd__a2bb2oi_1 | X3 | 75.685 | 102.792 | 308.483 | 0.2453 | 4.444e+04 V^2 s | 13.057 | 13.060 | +0.02 |
| sky130_fd_sc_hd__a2bb2oi_1 | X5 | 54.003 | 718.240 | 1041.397 | 0.0519 | 1.203e+05 V^2 s | 21.458 | 21.460 | +0.01 |
| sky130_fd_sc_hd__a2bb2oi_1 | X6 | 86.889 | 414.362 | 807.275 | 0.1076 | 2.144e+05 V^2 s | 28.604 | 28.615 | +0.04 |
| sky130_fd_sc_hd__a2bb2oi_1 | X7 | 0.000 | 221.468 | 308.663 | 0.0000 | 9367 V^2 s | 5.999 | 5.999 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | X9 | 67.780 | 115.790 | 337.507 | 0.2008 | 5.568e+04 V^2 s | 14.612 | 14.616 | +0.02 |
| sky130_fd_sc_hd__mux2i_2 | X0 | 60.543 | 269.605 | 520.475 | 0.1163 | 8.404e+04 V^2 s | 17.944 | 17.948 | +0.02 |
| sky130_fd_sc_hd__mux2i_2 | X5 | 60.543 | 269.604 | 520.473 | 0.1163 | 8.405e+04 V^2 s | 17.944 | 17.948 | +0.02 |
| sky130_fd_sc_hd__mux2i_2 | X8 | 0.000 | 75.974 | 113.450 | 0.0000 | 6669 V^2 s | 5.062 | 5.062 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | X9 | 0.000 | 44.684 | 60.856 | 0.0000 | 5270 V^2 s | 4.500 | 4.500 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | X12 | 38.972 | 263.517 | 484.946 | 0.0804 | 8.298e+04 V^2 s | 17.831 | 17.833 | +0.01 |
| sky130_fd_sc_hd__mux2i_2 | X13 | 0.000 | 75.974 | 113.450 | 0.0000 | 6669 V^2 s | 5.062 | 5.062 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | X14 | 0.000 | 44.684 | 60.856 | 0.0000 | 5270 V^2 s | 4.500 | 4.500 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | X15 | 38.972 | 263.512 | 484.941 | 0.0804 | 8.298e+04 V^2 s | 17.831 | 17.833 | +0.01 |
| sky130_fd_sc_hd__mux2i_2 | X17 | 71.816 | 134.748 | 357.164 | 0.2011 | 1.213e+05 V^2 s | 21.545 | 21.555 | +0.05 |

## Delays at the profile's point (0.1 ns, 0.01 pF)

Each table of each arc, simulated on the aged netlists without and with the correction. A change in % is given where the value without the correction is at least 10 ps, the EOL report's floor at this input slew.

| cell | arc | table | without (ps) | with (ps) | change (ps) | change (%) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 224.394 | 224.396 | +0.002 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 298.821 | 298.822 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 75.371 | 75.371 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 285.840 | 285.840 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 223.918 | 223.919 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 221.392 | 221.392 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 69.752 | 69.752 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 197.547 | 197.547 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 224.394 | 224.396 | +0.002 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 298.821 | 298.822 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 75.371 | 75.371 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 285.840 | 285.840 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 224.129 | 224.131 | +0.002 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 274.935 | 274.935 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 69.667 | 69.667 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 268.516 | 268.516 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 209.657 | 209.658 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 292.898 | 292.898 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 75.394 | 75.394 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 285.694 | 285.694 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 209.177 | 209.178 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 215.297 | 215.297 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 69.788 | 69.789 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 197.348 | 197.348 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 209.657 | 209.658 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 292.898 | 292.898 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 75.394 | 75.394 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 285.694 | 285.694 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 209.393 | 209.394 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 268.994 | 268.995 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 69.700 | 69.701 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 268.364 | 268.364 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 117.880 | 117.880 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 297.511 | 297.511 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 96.990 | 96.990 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 285.691 | 285.691 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 117.880 | 117.880 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 297.510 | 297.510 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 96.989 | 96.990 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 285.690 | 285.690 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 117.880 | 117.880 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 297.511 | 297.511 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 96.990 | 96.990 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 285.691 | 285.691 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 117.867 | 117.867 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 296.915 | 296.915 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 96.870 | 96.871 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 285.271 | 285.271 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 119.130 | 119.130 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 278.021 | 278.021 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 96.989 | 96.989 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 268.354 | 268.354 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 119.130 | 119.130 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 278.020 | 278.020 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 96.989 | 96.989 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 268.353 | 268.353 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 119.130 | 119.130 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 278.021 | 278.021 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 96.989 | 96.989 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 268.354 | 268.354 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 119.119 | 119.120 | +0.001 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 277.437 | 277.437 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 96.877 | 96.877 | +0.000 | +0.00 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 267.929 | 267.929 | +0.000 | +0.00 |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 81.605 | 81.607 | +0.002 | +0.00 |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 144.007 | 144.007 | +0.000 | +0.00 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 56.556 | 56.556 | +0.000 | +0.00 |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 126.304 | 126.304 | +0.000 | +0.00 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 35.160 | 35.161 | +0.000 | +0.00 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 69.892 | 69.892 | +0.000 | +0.00 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 24.850 | 24.850 | +0.000 | +0.00 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 36.008 | 36.008 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 92.347 | 92.347 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 202.882 | 202.882 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 70.796 | 70.796 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 200.681 | 200.681 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 92.347 | 92.347 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 176.052 | 176.052 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 64.520 | 64.520 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 200.681 | 200.681 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 83.795 | 83.795 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 202.882 | 202.882 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 70.796 | 70.796 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 188.999 | 188.999 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 93.129 | 93.129 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 201.372 | 201.372 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 69.890 | 69.890 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 203.365 | 203.365 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 93.129 | 93.129 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 176.228 | 176.228 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 65.027 | 65.027 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 203.365 | 203.365 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 84.125 | 84.125 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 201.372 | 201.372 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 69.890 | 69.890 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 187.146 | 187.145 | -0.001 | -0.00 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 91.543 | 91.543 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 218.076 | 218.076 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 63.813 | 63.813 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 188.475 | 188.475 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 185.957 | 185.957 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 246.959 | 246.960 | +0.001 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 64.322 | 64.322 | +0.000 | +0.00 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 187.180 | 187.180 | +0.000 | +0.00 |

## nu over the NMOS

23 NMOS in 4 cells, nu from 0.0000 to 0.2649. Cells are stacked.

![nu per NMOS](dynamic_ci_nu.png)

## Finding

Edges on which an NMOS sees both injections, with those NMOS:

- sky130_fd_sc_hd__inv_1: A rise (X0)
- sky130_fd_sc_hd__inv_8: A rise (X2, X3, X6, X8, X11, X12, X13, X15)
- sky130_fd_sc_hd__a2bb2oi_1: A2_N rise, A1_N=0 B1=0 B2=0 (X3); A2_N rise, A1_N=0 B1=1 B2=0 (X3); A2_N rise, A1_N=0 B1=0 B2=1 (X3); A2_N rise, A1_N=0 B1=1 B2=1 (X3); B2 rise, A1_N=1 A2_N=0 B1=1 (X5); B2 rise, A1_N=1 A2_N=1 B1=1 (X5); B2 rise, A1_N=0 A2_N=1 B1=1 (X5); A1_N fall, A2_N=0 B1=0 B2=0 (X6); A2_N fall, A1_N=0 B1=0 B2=0 (X6); A1_N fall, A2_N=0 B1=1 B2=0 (X6); A2_N fall, A1_N=0 B1=1 B2=0 (X6); A1_N fall, A2_N=0 B1=0 B2=1 (X6); A2_N fall, A1_N=0 B1=0 B2=1 (X6); A1_N rise, A2_N=0 B1=0 B2=0 (X9); A1_N rise, A2_N=0 B1=1 B2=0 (X9); A1_N rise, A2_N=0 B1=0 B2=1 (X9); A1_N rise, A2_N=0 B1=1 B2=1 (X9)
- sky130_fd_sc_hd__mux2i_2: A0 rise, A1=0 S=0 (X0, X5); A0 rise, A1=1 S=0 (X0, X5); A1 rise, A0=0 S=1 (X12, X15); A1 rise, A0=1 S=1 (X12, X15); S rise, A0=0 A1=0 (X17); S rise, A0=1 A1=0 (X17); S rise, A0=1 A1=1 (X17); S rise, A0=0 A1=1 (X17)

Cells in which no NMOS sees both injections on any edge: none.

NMOS in the cells above that see both injections on no edge: sky130_fd_sc_hd__a2bb2oi_1 X7 (nu = 0.0000), sky130_fd_sc_hd__mux2i_2 X8 (nu = 0.0000), sky130_fd_sc_hd__mux2i_2 X9 (nu = 0.0000), sky130_fd_sc_hd__mux2i_2 X13 (nu = 0.0000), sky130_fd_sc_hd__mux2i_2 X14 (nu = 0.0000).

The correction raises the shift most on sky130_fd_sc_hd__inv_1 X0, by 0.06 % at nu = 0.1452. The largest delay change is +0.002 ps, on sky130_fd_sc_hd__a2bb2oi_1 A1_N->Y cell_fall.
