# EOL library ci__ss_100C_1v60: make left-out-corners of 2026-12-20 at commit 6d2d433; sign-off verdict PASS

| run | profile | timing corner | EOL Liberty | fresh Liberty | sign-off report | verdict |
|---|---|---|---|---|---|---|
| make left-out-corners of 2026-12-20 at commit 6d2d433 | ci | ss_100C_1v60 | `build/corners/lib/eol/ci__ss_100C_1v60.lib` | `build/corners/lib/fresh/ss_100C_1v60.lib` | `build/signoff/corners_aged/report.json` | **PASS** |

## Ledger

From `build/corners/aged/ci__ss_100C_1v60/ledger.csv`: per transistor, the mission's AGE (HCD, NMOS) or t_eff (NBTI, PMOS), the threshold shift dVth, the shares of edges and of held states in the per-walk age or stress, and the edges that add to it. Devices of one cell with identical figures share a row.

| cell | devices | model | mechanism | mission | dVth (mV) | edge share (%) | hold share (%) | events |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | X0 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 2.589e+05 V^2 s | 31.42 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__inv_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 0.60 | 99.40 | 2 |
| sky130_fd_sc_hd__inv_8 | 8: X0, X1, X4, X5, X7, X9, X10, X14 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 0.60 | 99.40 | 2 |
| sky130_fd_sc_hd__inv_8 | 6: X2, X3, X8, X11, X12, X13 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 4.894e+04 V^2 s | 13.70 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__inv_8 | 2: X6, X15 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 4.895e+04 V^2 s | 13.70 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | X0 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 1.516e+08 s | 36.78 | 2.44 | 97.56 | 25 |
| sky130_fd_sc_hd__a2bb2oi_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 2.37 | 97.63 | 40 |
| sky130_fd_sc_hd__a2bb2oi_1 | X2 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 2.37 | 97.63 | 40 |
| sky130_fd_sc_hd__a2bb2oi_1 | X3 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 4.444e+04 V^2 s | 13.06 | 100.00 | 0.00 | 4 |
| sky130_fd_sc_hd__a2bb2oi_1 | X4 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.411e+08 s | 42.18 | 2.46 | 97.54 | 49 |
| sky130_fd_sc_hd__a2bb2oi_1 | X5 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 1.203e+05 V^2 s | 21.46 | 100.00 | 0.00 | 15 |
| sky130_fd_sc_hd__a2bb2oi_1 | X6 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 2.144e+05 V^2 s | 28.60 | 100.00 | 0.00 | 6 |
| sky130_fd_sc_hd__a2bb2oi_1 | X7 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 9367 V^2 s | 6.00 | 100.00 | 0.00 | 6 |
| sky130_fd_sc_hd__a2bb2oi_1 | X8 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 2.38 | 97.62 | 40 |
| sky130_fd_sc_hd__a2bb2oi_1 | X9 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 5.568e+04 V^2 s | 14.61 | 100.00 | 0.00 | 4 |
| sky130_fd_sc_hd__mux2i_2 | X0 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 8.404e+04 V^2 s | 17.94 | 100.00 | 0.00 | 8 |
| sky130_fd_sc_hd__mux2i_2 | 2: X1, X10 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 2.273e+08 s | 39.39 | 1.85 | 98.15 | 15 |
| sky130_fd_sc_hd__mux2i_2 | 2: X2, X3 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.03e+08 s | 41.35 | 1.80 | 98.20 | 16 |
| sky130_fd_sc_hd__mux2i_2 | 2: X4, X6 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 1.79 | 98.21 | 16 |
| sky130_fd_sc_hd__mux2i_2 | X5 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 8.405e+04 V^2 s | 17.94 | 100.00 | 0.00 | 8 |
| sky130_fd_sc_hd__mux2i_2 | 2: X7, X11 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 2.274e+08 s | 39.39 | 1.85 | 98.15 | 15 |
| sky130_fd_sc_hd__mux2i_2 | 2: X8, X13 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 6669 V^2 s | 5.06 | 100.00 | 0.00 | 2 |
| sky130_fd_sc_hd__mux2i_2 | X9 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 5270 V^2 s | 4.50 | 100.00 | 0.00 | 4 |
| sky130_fd_sc_hd__mux2i_2 | X12 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 8.298e+04 V^2 s | 17.83 | 100.00 | 0.00 | 8 |
| sky130_fd_sc_hd__mux2i_2 | X14 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 5270 V^2 s | 4.50 | 100.00 | 0.00 | 4 |
| sky130_fd_sc_hd__mux2i_2 | X15 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 8.298e+04 V^2 s | 17.83 | 100.00 | 0.00 | 8 |
| sky130_fd_sc_hd__mux2i_2 | X16 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 1.78 | 98.22 | 16 |
| sky130_fd_sc_hd__mux2i_2 | X17 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 1.213e+05 V^2 s | 21.55 | 100.00 | 0.00 | 4 |

## Aged / fresh per table

Over the points whose (index_1, index_2) pair both tables hold: aged / fresh where the fresh value is at least max(2 ps, 10 % of the input slew) (a ratio of a near-zero or negative delay says nothing: design review A3); below that floor, the number of points and the largest |aged - fresh|.

| cell | arc | table | points on both grids | aged points not on the fresh grid | above the floor | least aged / fresh | greatest aged / fresh | below the floor | largest \|aged - fresh\| below the floor (ps) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 182 | 0 | 182 | 1.0528 at (0.07937 ns, 0.0005 pF) | 1.1384 at (2.979 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 182 | 0 | 164 | 1.0388 at (0.01 ns, 0.0005 pF) | 1.2695 at (1.057 ns, 0.0005 pF) | 18 | 132 at (5 ns, 0.008183 pF) |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 182 | 0 | 179 | 0.9818 at (0.1332 ns, 0.0005 pF) | 1.0974 at (5 ns, 0.00153 pF) | 3 | 49.6 at (5 ns, 0.0008745 pF) |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 182 | 0 | 175 | 0.9948 at (0.07937 ns, 0.00153 pF) | 1.0597 at (3.859 ns, 0.00153 pF) | 7 | 30.9 at (5 ns, 0.00153 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 240 | 0 | 240 | 1.0512 at (0.07937 ns, 0.005799 pF) | 1.1698 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 240 | 0 | 182 | 1.0152 at (0.01 ns, 0.01168 pF) | 1.0975 at (0.63 ns, 0.0005 pF) | 58 | 45.9 at (5 ns, 0.06725 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 240 | 0 | 217 | 0.9754 at (0.07937 ns, 0.0005 pF) | 1.0761 at (0.3753 ns, 2.229 pF) | 23 | 37.6 at (5 ns, 0.01168 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 240 | 0 | 203 | 0.9939 at (0.04729 ns, 0.005799 pF) | 1.0443 at (3.859 ns, 0.01658 pF) | 37 | 23.2 at (5 ns, 0.01658 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 169 | 1.0563 at (0.2236 ns, 0.0005 pF) | 1.1116 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 169 | 1.0497 at (0.02817 ns, 0.1488 pF) | 1.1477 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 151 | 1.0646 at (1.057 ns, 0.0008037 pF) | 1.0851 at (0.3753 ns, 0.1488 pF) | 18 | 26.4 at (5 ns, 0.008625 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 0 | 133 | 1.0143 at (0.63 ns, 0.001292 pF) | 1.0423 at (0.1332 ns, 0.008625 pF) | 36 | 14.8 at (5 ns, 0.05758 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 169 | 0 | 166 | 1.0465 at (0.2236 ns, 0.0005 pF) | 1.1137 at (5 ns, 0.002077 pF) | 3 | 57.9 at (5 ns, 0.001292 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0499 at (0.02817 ns, 0.1488 pF) | 1.1482 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 169 | 0 | 143 | 1.0615 at (0.63 ns, 0.0008037 pF) | 1.0834 at (0.3753 ns, 0.1488 pF) | 26 | 27.2 at (5 ns, 0.01386 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 169 | 0 | 130 | 1.0224 at (0.63 ns, 0.003338 pF) | 1.0490 at (0.1332 ns, 0.0005 pF) | 39 | 14.7 at (5 ns, 0.05758 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 169 | 0 | 169 | 1.0563 at (0.2236 ns, 0.0005 pF) | 1.1116 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 169 | 0 | 169 | 1.0497 at (0.02817 ns, 0.1488 pF) | 1.1477 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 169 | 0 | 151 | 1.0646 at (1.057 ns, 0.0008037 pF) | 1.0851 at (0.3753 ns, 0.1488 pF) | 18 | 26.4 at (5 ns, 0.008625 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 169 | 0 | 133 | 1.0143 at (0.63 ns, 0.001292 pF) | 1.0423 at (0.1332 ns, 0.008625 pF) | 36 | 14.8 at (5 ns, 0.05758 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 169 | 0 | 167 | 1.0521 at (0.2236 ns, 0.0005 pF) | 1.1146 at (5 ns, 0.001292 pF) | 2 | 58.3 at (5 ns, 0.0008037 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0499 at (0.02817 ns, 0.1488 pF) | 1.1481 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 169 | 0 | 148 | 1.0644 at (0.63 ns, 0.0005 pF) | 1.0853 at (0.3753 ns, 0.1488 pF) | 21 | 38.9 at (5 ns, 0.01386 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 169 | 0 | 130 | 1.0226 at (0.63 ns, 0.003338 pF) | 1.0487 at (0.02817 ns, 0.0005 pF) | 39 | 14.7 at (5 ns, 0.05758 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 165 | 1.0601 at (0.2236 ns, 0.0005 pF) | 1.1133 at (5 ns, 0.003338 pF) | 4 | 56 at (5 ns, 0.002077 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 169 | 1.0476 at (0.3753 ns, 0.1488 pF) | 1.1174 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 151 | 1.0627 at (1.057 ns, 0.0008037 pF) | 1.0851 at (0.2236 ns, 0.1488 pF) | 18 | 25.3 at (5 ns, 0.008625 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 0 | 135 | 1.0054 at (0.63 ns, 0.0005 pF) | 1.0424 at (0.01678 ns, 0.008625 pF) | 34 | 15.8 at (5 ns, 0.05758 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 169 | 0 | 163 | 1.0503 at (0.1332 ns, 0.0005 pF) | 1.1095 at (5 ns, 0.008625 pF) | 6 | 56.1 at (5 ns, 0.005366 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0477 at (0.3753 ns, 0.1488 pF) | 1.1179 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 169 | 0 | 144 | 1.0537 at (0.63 ns, 0.0005 pF) | 1.0834 at (0.63 ns, 0.1488 pF) | 25 | 26.1 at (5 ns, 0.01386 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 169 | 0 | 130 | 1.0218 at (0.63 ns, 0.003338 pF) | 1.0485 at (0.04729 ns, 0.0005 pF) | 39 | 15.9 at (5 ns, 0.05758 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 169 | 0 | 165 | 1.0601 at (0.2236 ns, 0.0005 pF) | 1.1133 at (5 ns, 0.003338 pF) | 4 | 56 at (5 ns, 0.002077 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 169 | 0 | 169 | 1.0476 at (0.3753 ns, 0.1488 pF) | 1.1174 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 169 | 0 | 151 | 1.0627 at (1.057 ns, 0.0008037 pF) | 1.0851 at (0.2236 ns, 0.1488 pF) | 18 | 25.3 at (5 ns, 0.008625 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 169 | 0 | 135 | 1.0054 at (0.63 ns, 0.0005 pF) | 1.0424 at (0.01678 ns, 0.008625 pF) | 34 | 15.8 at (5 ns, 0.05758 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 169 | 0 | 164 | 1.0566 at (0.2236 ns, 0.0005 pF) | 1.1131 at (5 ns, 0.005366 pF) | 5 | 56.3 at (5 ns, 0.003338 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0477 at (0.3753 ns, 0.1488 pF) | 1.1178 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 169 | 0 | 148 | 1.0622 at (1.057 ns, 0.001292 pF) | 1.0852 at (0.01 ns, 0.1488 pF) | 21 | 38.1 at (5 ns, 0.01386 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 169 | 0 | 130 | 1.0219 at (0.63 ns, 0.003338 pF) | 1.0487 at (0.02817 ns, 0.0005 pF) | 39 | 15.9 at (5 ns, 0.05758 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 169 | 1.0687 at (0.2236 ns, 0.0005 pF) | 1.1710 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 0 | 165 | 1.0079 at (0.01 ns, 0.0005 pF) | 1.0282 at (0.01 ns, 0.1488 pF) | 4 | 9.74 at (5 ns, 0.002077 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 0 | 169 | 0.9834 at (2.979 ns, 0.0005 pF) | 1.0851 at (0.07937 ns, 0.1488 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 0 | 164 | 0.9811 at (1.057 ns, 0.0005 pF) | 1.0252 at (0.01 ns, 0.1488 pF) | 5 | 2.83 at (2.979 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0687 at (0.2236 ns, 0.0005 pF) | 1.1710 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 169 | 0 | 165 | 1.0079 at (0.01 ns, 0.0005 pF) | 1.0282 at (0.01 ns, 0.1488 pF) | 4 | 9.74 at (5 ns, 0.002077 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9835 at (2.979 ns, 0.0005 pF) | 1.0851 at (0.07937 ns, 0.1488 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 169 | 0 | 164 | 0.9811 at (1.057 ns, 0.0005 pF) | 1.0252 at (0.01 ns, 0.1488 pF) | 5 | 2.84 at (2.979 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0687 at (0.2236 ns, 0.0005 pF) | 1.1710 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 169 | 0 | 165 | 1.0079 at (0.01 ns, 0.0005 pF) | 1.0282 at (0.01 ns, 0.1488 pF) | 4 | 9.74 at (5 ns, 0.002077 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9835 at (2.979 ns, 0.0005 pF) | 1.0851 at (0.07937 ns, 0.1488 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 169 | 0 | 164 | 0.9811 at (1.057 ns, 0.0005 pF) | 1.0252 at (0.01 ns, 0.1488 pF) | 5 | 2.83 at (2.979 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0687 at (0.2236 ns, 0.0005 pF) | 1.1710 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 169 | 0 | 165 | 1.0075 at (0.01 ns, 0.0005 pF) | 1.0282 at (0.01 ns, 0.1488 pF) | 4 | 9.72 at (5 ns, 0.002077 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9834 at (2.979 ns, 0.0005 pF) | 1.0851 at (0.07937 ns, 0.1488 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 169 | 0 | 164 | 0.9811 at (1.057 ns, 0.0005 pF) | 1.0252 at (0.01 ns, 0.1488 pF) | 5 | 2.84 at (2.979 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 169 | 1.0682 at (0.2236 ns, 0.0005 pF) | 1.1844 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 164 | 1.0114 at (0.01 ns, 0.0005 pF) | 1.1373 at (2.979 ns, 0.0005 pF) | 5 | 71.3 at (5 ns, 0.003338 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 0 | 169 | 0.9800 at (1.775 ns, 0.0005 pF) | 1.0853 at (0.07937 ns, 0.1488 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 0 | 167 | 0.9835 at (0.2236 ns, 0.0005 pF) | 1.0283 at (5 ns, 0.001292 pF) | 2 | 13.9 at (5 ns, 0.0008037 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0682 at (0.2236 ns, 0.0005 pF) | 1.1844 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 169 | 0 | 164 | 1.0114 at (0.01 ns, 0.0005 pF) | 1.1373 at (2.979 ns, 0.0005 pF) | 5 | 71.3 at (5 ns, 0.003338 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9802 at (1.775 ns, 0.0005 pF) | 1.0853 at (0.07937 ns, 0.1488 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 169 | 0 | 167 | 0.9834 at (0.2236 ns, 0.0005 pF) | 1.0283 at (5 ns, 0.001292 pF) | 2 | 13.9 at (5 ns, 0.0008037 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0682 at (0.2236 ns, 0.0005 pF) | 1.1844 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 169 | 0 | 164 | 1.0114 at (0.01 ns, 0.0005 pF) | 1.1373 at (2.979 ns, 0.0005 pF) | 5 | 71.3 at (5 ns, 0.003338 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9802 at (1.775 ns, 0.0005 pF) | 1.0853 at (0.07937 ns, 0.1488 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 169 | 0 | 167 | 0.9835 at (0.2236 ns, 0.0005 pF) | 1.0283 at (5 ns, 0.001292 pF) | 2 | 13.9 at (5 ns, 0.0008037 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0680 at (0.2236 ns, 0.0005 pF) | 1.1844 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 169 | 0 | 164 | 1.0110 at (0.01 ns, 0.0005 pF) | 1.1374 at (2.979 ns, 0.0005 pF) | 5 | 71.3 at (5 ns, 0.003338 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9800 at (1.775 ns, 0.0005 pF) | 1.0853 at (0.07937 ns, 0.1488 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 169 | 0 | 167 | 0.9835 at (0.2236 ns, 0.0005 pF) | 1.0283 at (5 ns, 0.001292 pF) | 2 | 13.9 at (5 ns, 0.0008037 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 169 | 0 | 169 | 1.0587 at (0.3753 ns, 0.002352 pF) | 1.1226 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 169 | 0 | 163 | 1.0080 at (0.01 ns, 0.0005 pF) | 1.1114 at (2.979 ns, 0.0005 pF) | 6 | 58 at (5 ns, 0.006604 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 169 | 0 | 169 | 0.9878 at (0.3753 ns, 0.0005 pF) | 1.0805 at (0.01678 ns, 0.2449 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 169 | 0 | 169 | 0.9945 at (0.1332 ns, 0.0005 pF) | 1.0406 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 169 | 0 | 169 | 1.0573 at (0.2236 ns, 0.001404 pF) | 1.1255 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 169 | 0 | 163 | 1.0080 at (0.01 ns, 0.0005 pF) | 1.1114 at (2.979 ns, 0.0005 pF) | 6 | 58 at (5 ns, 0.006604 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 169 | 0 | 169 | 0.9878 at (0.3753 ns, 0.0005 pF) | 1.0805 at (0.01678 ns, 0.2449 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 169 | 0 | 168 | 0.9889 at (0.2236 ns, 0.0005 pF) | 1.0245 at (5 ns, 0.0008378 pF) | 1 | 12.1 at (5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 169 | 0 | 169 | 1.0587 at (0.3753 ns, 0.002352 pF) | 1.1226 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 169 | 0 | 159 | 1.0169 at (0.01 ns, 0.0005 pF) | 1.1220 at (2.979 ns, 0.003941 pF) | 10 | 54.8 at (5 ns, 0.006604 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 169 | 0 | 169 | 1.0084 at (0.63 ns, 0.003941 pF) | 1.0810 at (0.2236 ns, 0.2449 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 169 | 0 | 169 | 0.9945 at (0.1332 ns, 0.0005 pF) | 1.0406 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 169 | 0 | 169 | 1.0586 at (0.3753 ns, 0.003941 pF) | 1.1232 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 169 | 0 | 163 | 1.0081 at (0.01 ns, 0.0005 pF) | 1.1090 at (2.979 ns, 0.0005 pF) | 6 | 57.8 at (5 ns, 0.006604 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 169 | 0 | 169 | 0.9895 at (0.3753 ns, 0.0005 pF) | 1.0805 at (1.775 ns, 0.2449 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 169 | 0 | 169 | 0.9949 at (0.1332 ns, 0.0005 pF) | 1.0405 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 169 | 0 | 169 | 1.0571 at (0.2236 ns, 0.001404 pF) | 1.1259 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 169 | 0 | 163 | 1.0081 at (0.01 ns, 0.0005 pF) | 1.1090 at (2.979 ns, 0.0005 pF) | 6 | 57.8 at (5 ns, 0.006604 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 169 | 0 | 169 | 0.9895 at (0.3753 ns, 0.0005 pF) | 1.0805 at (1.775 ns, 0.2449 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 169 | 0 | 168 | 0.9888 at (0.2236 ns, 0.0005 pF) | 1.0238 at (5 ns, 0.0008378 pF) | 1 | 11.8 at (5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 169 | 0 | 169 | 1.0586 at (0.3753 ns, 0.003941 pF) | 1.1232 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 169 | 0 | 159 | 1.0173 at (0.01 ns, 0.0005 pF) | 1.1214 at (2.979 ns, 0.003941 pF) | 10 | 54.5 at (5 ns, 0.006604 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 169 | 0 | 169 | 1.0083 at (0.63 ns, 0.003941 pF) | 1.0810 at (0.2236 ns, 0.2449 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 169 | 0 | 169 | 0.9949 at (0.1332 ns, 0.0005 pF) | 1.0405 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 169 | 0 | 169 | 1.0608 at (0.1332 ns, 0.0005 pF) | 1.1655 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 169 | 0 | 169 | 1.0270 at (0.07937 ns, 0.2449 pF) | 1.1200 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 169 | 0 | 149 | 1.0616 at (1.057 ns, 0.0005 pF) | 1.0810 at (0.01 ns, 0.2449 pF) | 20 | 27.9 at (5 ns, 0.01854 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 169 | 0 | 133 | 1.0003 at (0.3753 ns, 0.0005 pF) | 1.0207 at (1.057 ns, 0.2449 pF) | 36 | 7.38 at (5 ns, 0.05206 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 169 | 0 | 169 | 1.0691 at (0.2236 ns, 0.0005 pF) | 1.1601 at (5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 169 | 0 | 164 | 1.0063 at (0.01 ns, 0.0005 pF) | 1.0232 at (0.01 ns, 0.2449 pF) | 5 | 7.4 at (5 ns, 0.003941 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 169 | 0 | 169 | 0.9926 at (1.775 ns, 0.0005 pF) | 1.0810 at (0.04729 ns, 0.2449 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 169 | 0 | 165 | 0.9831 at (1.057 ns, 0.0005 pF) | 1.0208 at (0.3753 ns, 0.2449 pF) | 4 | 2.18 at (5 ns, 0.002352 pF) |

## Aged faster than fresh

From `build/corners/aged/ci__ss_100C_1v60/compare.json`: points of the delay and transition tables where the aged value is below the fresh one by more than the zero-shift twin's noise (the largest |twin - fresh| over that table's candidate points, those where aged is below fresh: the twin runs there alone). 748 such points in 40 of 104 tables. These are findings of design review A2 ("The project's review table", section "Design review of the architecture"), not accuracy misses: the points stay in the EOL library, and `faster.txt` puts one row per table on the pending list (`signoff/pending`).

| cell | arc | table | points compared | faster points | of them below the floor | worst fresh - aged (ps) | twin noise (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 182 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 182 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 182 | 7 | 0 | 0.8 at (0.1332 ns, 0.0005 pF), fresh 44.04, aged 43.24 | 0.0001 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 182 | 18 | 0 | 0.148 at (0.07937 ns, 0.00153 pF), fresh 28.23, aged 28.08 | 0.0001 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 240 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 240 | 2 | 2 | 1.46 at (5 ns, 0.0005 pF), fresh -111.67, aged -113.14 | 1.39e-14 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 240 | 18 | 0 | 0.601 at (0.07937 ns, 0.0005 pF), fresh 24.42, aged 23.82 | 0.0001 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 240 | 35 | 0 | 0.136 at (0.07937 ns, 0.01658 pF), fresh 28.78, aged 28.64 | 0.0007 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 9 | 9 | 0.562 at (1.775 ns, 0.0005 pF), fresh 84.28, aged 83.71 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 169 | 7 | 7 | 0.235 at (1.775 ns, 0.0005 pF), fresh 64.82, aged 64.58 | 0.0003 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 169 | 9 | 9 | 0.562 at (1.775 ns, 0.0005 pF), fresh 84.28, aged 83.71 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 169 | 7 | 7 | 0.239 at (1.775 ns, 0.0005 pF), fresh 64.60, aged 64.36 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 2 | 2 | 0.119 at (1.057 ns, 0.0005 pF), fresh 77.09, aged 76.97 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 169 | 2 | 2 | 0.119 at (1.057 ns, 0.0005 pF), fresh 77.09, aged 76.97 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 12 | 0 | 6.04 at (2.979 ns, 0.0005 pF), fresh 363.84, aged 357.80 | 5.55e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 39 | 1 | 3.31 at (1.775 ns, 0.0005 pF), fresh 199.24, aged 195.93 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 169 | 12 | 0 | 5.99 at (2.979 ns, 0.0005 pF), fresh 363.51, aged 357.52 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 169 | 39 | 1 | 3.31 at (1.775 ns, 0.0005 pF), fresh 199.24, aged 195.93 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 169 | 12 | 0 | 5.99 at (2.979 ns, 0.0005 pF), fresh 363.51, aged 357.52 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 169 | 39 | 1 | 3.31 at (1.775 ns, 0.0005 pF), fresh 199.24, aged 195.93 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 169 | 13 | 0 | 6.04 at (2.979 ns, 0.0005 pF), fresh 363.84, aged 357.80 | 5.55e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 169 | 38 | 1 | 3.31 at (1.775 ns, 0.0005 pF), fresh 198.71, aged 195.40 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 14 | 0 | 6.71 at (2.979 ns, 0.0005 pF), fresh 350.36, aged 343.65 | 5.55e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 35 | 0 | 1.68 at (0.63 ns, 0.0005 pF), fresh 121.41, aged 119.73 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 169 | 14 | 0 | 6.72 at (2.979 ns, 0.0005 pF), fresh 349.95, aged 343.23 | 5.55e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 169 | 35 | 0 | 1.68 at (0.63 ns, 0.0005 pF), fresh 121.41, aged 119.73 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 169 | 14 | 0 | 6.72 at (2.979 ns, 0.0005 pF), fresh 349.95, aged 343.23 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 169 | 35 | 0 | 1.68 at (0.63 ns, 0.0005 pF), fresh 121.41, aged 119.73 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 169 | 14 | 0 | 6.71 at (2.979 ns, 0.0005 pF), fresh 350.36, aged 343.65 | 5.55e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 169 | 35 | 0 | 1.68 at (0.63 ns, 0.0005 pF), fresh 120.90, aged 119.22 | 5.55e-14 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 169 | 7 | 0 | 2.21 at (0.3753 ns, 0.0005 pF), fresh 181.05, aged 178.84 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 169 | 17 | 0 | 0.477 at (0.2236 ns, 0.003941 pF), fresh 102.66, aged 102.18 | 2.78e-14 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 169 | 7 | 0 | 2.21 at (0.3753 ns, 0.0005 pF), fresh 181.05, aged 178.84 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 169 | 37 | 0 | 1.01 at (0.63 ns, 0.0005 pF), fresh 124.43, aged 123.41 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 169 | 17 | 0 | 0.477 at (0.2236 ns, 0.003941 pF), fresh 102.66, aged 102.18 | 2.78e-14 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 169 | 6 | 0 | 1.95 at (0.3753 ns, 0.0005 pF), fresh 185.22, aged 183.27 | 0.003 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 169 | 17 | 0 | 0.409 at (0.2236 ns, 0.003941 pF), fresh 100.90, aged 100.50 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 169 | 6 | 0 | 1.95 at (0.3753 ns, 0.0005 pF), fresh 185.22, aged 183.27 | 0.003 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 169 | 37 | 0 | 1.09 at (0.63 ns, 0.0005 pF), fresh 125.07, aged 123.97 | 0.0001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 169 | 17 | 0 | 0.409 at (0.2236 ns, 0.003941 pF), fresh 100.90, aged 100.50 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 169 | 11 | 11 | 0.502 at (1.775 ns, 0.0005 pF), fresh 68.08, aged 67.58 | 0.0013 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 169 | 8 | 0 | 2.05 at (1.775 ns, 0.0005 pF), fresh 278.10, aged 276.05 | 5.55e-14 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 169 | 45 | 0 | 3.01 at (1.775 ns, 0.0005 pF), fresh 204.34, aged 201.32 | 5.55e-14 |

## Aged / fresh, every point above the floor

One panel per table; cells stacked, with their point counts in the legend.

![aged / fresh per point](eol_ci_ss_100C_1v60_ratios.png)

## EOL characterisation

| command | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|
| `bondbreak age --profile profiles/ci.toml --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2` | 60 | 60 | 394.9 |
