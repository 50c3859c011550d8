# EOL library ci__ff_n40C_1v95: make left-out-corners of 2026-12-20 at commit 6d2d433; sign-off verdict PASS

| run | profile | timing corner | EOL Liberty | fresh Liberty | sign-off report | verdict |
|---|---|---|---|---|---|---|
| make left-out-corners of 2026-12-20 at commit 6d2d433 | ci | ff_n40C_1v95 | `build/corners/lib/eol/ci__ff_n40C_1v95.lib` | `build/corners/lib/fresh/ff_n40C_1v95.lib` | `build/signoff/corners_aged/report.json` | **PASS** |

## Ledger

From `build/corners/aged/ci__ff_n40C_1v95/ledger.csv`: per transistor, the mission's AGE (HCD, NMOS) or t_eff (NBTI, PMOS), the threshold shift dVth, the shares of edges and of held states in the per-walk age or stress, and the edges that add to it. Devices of one cell with identical figures share a row.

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
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 210 | 0 | 210 | 1.0349 at (1.5 ns, 0.0005 pF) | 1.0745 at (0.2823 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 210 | 0 | 160 | 1.0273 at (0.01 ns, 0.006516 pF) | 1.2283 at (1.351 ns, 0.0182 pF) | 50 | 33.9 at (1.5 ns, 0.0182 pF) |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 210 | 0 | 210 | 0.9934 at (0.05313 ns, 0.0005 pF) | 1.0624 at (1.5 ns, 0.003899 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 210 | 0 | 202 | 0.9904 at (1.351 ns, 0.001396 pF) | 1.0284 at (0.2823 ns, 0.2371 pF) | 8 | 3.06 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 270 | 0 | 270 | 1.0362 at (0.02305 ns, 0.0005 pF) | 1.0859 at (0.2823 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 270 | 0 | 164 | 1.0108 at (0.01 ns, 0.03613 pF) | 1.0823 at (0.6507 ns, 0.0698 pF) | 106 | 10.5 at (1.5 ns, 0.09701 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 270 | 0 | 258 | 0.9811 at (0.035 ns, 0.0005 pF) | 1.0465 at (1.5 ns, 0.03613 pF) | 12 | 2.17 at (1.5 ns, 0.003605 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 270 | 0 | 235 | 0.9906 at (0.5281 ns, 0.001866 pF) | 1.0122 at (0.02305 ns, 1.351 pF) | 35 | 3.96 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 160 | 1.0411 at (0.05313 ns, 0.0005 pF) | 1.1089 at (0.988 ns, 0.001199 pF) | 9 | 16.5 at (1.5 ns, 0.0069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 169 | 1.0311 at (0.01 ns, 0.09522 pF) | 1.0908 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 157 | 1.0304 at (0.4286 ns, 0.0005 pF) | 1.0474 at (0.05313 ns, 0.09522 pF) | 12 | 4.56 at (1.5 ns, 0.004455 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 0 | 138 | 1.0026 at (0.4286 ns, 0.004455 pF) | 1.0256 at (0.08067 ns, 0.09522 pF) | 31 | 2.52 at (1.5 ns, 0.02563 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 169 | 0 | 156 | 1.0336 at (0.035 ns, 0.0005 pF) | 1.1038 at (0.988 ns, 0.004455 pF) | 13 | 15.6 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0315 at (0.01 ns, 0.09522 pF) | 1.0917 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 169 | 0 | 150 | 1.0253 at (0.2823 ns, 0.0005 pF) | 1.0452 at (0.08067 ns, 0.09522 pF) | 19 | 4.13 at (1.5 ns, 0.0069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 169 | 0 | 133 | 1.0031 at (0.1859 ns, 0.001199 pF) | 1.0258 at (0.01 ns, 0.09522 pF) | 36 | 2.56 at (1.5 ns, 0.02563 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 169 | 0 | 160 | 1.0411 at (0.05313 ns, 0.0005 pF) | 1.1089 at (0.988 ns, 0.001199 pF) | 9 | 16.5 at (1.5 ns, 0.0069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 169 | 0 | 169 | 1.0311 at (0.01 ns, 0.09522 pF) | 1.0908 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 169 | 0 | 157 | 1.0304 at (0.4286 ns, 0.0005 pF) | 1.0474 at (0.05313 ns, 0.09522 pF) | 12 | 4.56 at (1.5 ns, 0.004455 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 169 | 0 | 138 | 1.0026 at (0.4286 ns, 0.004455 pF) | 1.0256 at (0.08067 ns, 0.09522 pF) | 31 | 2.52 at (1.5 ns, 0.02563 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 169 | 0 | 158 | 1.0389 at (0.05313 ns, 0.0005 pF) | 1.1080 at (1.5 ns, 0.01069 pF) | 11 | 15.6 at (1.5 ns, 0.0069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0315 at (0.01 ns, 0.09522 pF) | 1.0914 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 169 | 0 | 155 | 1.0248 at (0.4286 ns, 0.0005 pF) | 1.0476 at (0.05313 ns, 0.09522 pF) | 14 | 3.98 at (1.5 ns, 0.004455 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 169 | 0 | 133 | 1.0038 at (0.1859 ns, 0.001199 pF) | 1.0268 at (0.01518 ns, 0.0005 pF) | 36 | 2.55 at (1.5 ns, 0.02563 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 158 | 1.0428 at (0.035 ns, 0.0005 pF) | 1.1128 at (1.5 ns, 0.01069 pF) | 11 | 15.8 at (1.5 ns, 0.0069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 169 | 1.0312 at (0.1225 ns, 0.09522 pF) | 1.0638 at (0.988 ns, 0.0007744 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 157 | 1.0286 at (0.6507 ns, 0.001199 pF) | 1.0474 at (0.2823 ns, 0.09522 pF) | 12 | 3.98 at (1.5 ns, 0.004455 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 0 | 139 | 0.9959 at (0.1859 ns, 0.0005 pF) | 1.0259 at (1.5 ns, 0.09522 pF) | 30 | 2.97 at (1.5 ns, 0.02563 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 169 | 0 | 155 | 1.0356 at (0.035 ns, 0.0005 pF) | 1.1076 at (1.5 ns, 0.01655 pF) | 14 | 14.9 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0316 at (0.1225 ns, 0.09522 pF) | 1.0648 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 169 | 0 | 150 | 1.0221 at (0.2823 ns, 0.0005 pF) | 1.0452 at (0.035 ns, 0.09522 pF) | 19 | 3.5 at (1.5 ns, 0.0069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 169 | 0 | 136 | 0.9957 at (0.1859 ns, 0.0007744 pF) | 1.0259 at (1.5 ns, 0.09522 pF) | 33 | 2.97 at (1.5 ns, 0.02563 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 169 | 0 | 158 | 1.0428 at (0.035 ns, 0.0005 pF) | 1.1128 at (1.5 ns, 0.01069 pF) | 11 | 15.8 at (1.5 ns, 0.0069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 169 | 0 | 169 | 1.0312 at (0.1225 ns, 0.09522 pF) | 1.0638 at (0.988 ns, 0.0007744 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 169 | 0 | 157 | 1.0286 at (0.6507 ns, 0.001199 pF) | 1.0474 at (0.2823 ns, 0.09522 pF) | 12 | 3.98 at (1.5 ns, 0.004455 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 169 | 0 | 139 | 0.9959 at (0.1859 ns, 0.0005 pF) | 1.0259 at (1.5 ns, 0.09522 pF) | 30 | 2.97 at (1.5 ns, 0.02563 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 169 | 0 | 156 | 1.0411 at (0.035 ns, 0.0005 pF) | 1.1108 at (0.988 ns, 0.004455 pF) | 13 | 17.4 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0315 at (0.1225 ns, 0.09522 pF) | 1.0646 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 169 | 0 | 155 | 1.0213 at (0.4286 ns, 0.0005 pF) | 1.0476 at (0.05313 ns, 0.09522 pF) | 14 | 3.37 at (1.5 ns, 0.004455 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 169 | 0 | 136 | 0.9967 at (0.1859 ns, 0.0007744 pF) | 1.0267 at (0.035 ns, 0.0005 pF) | 33 | 2.98 at (1.5 ns, 0.02563 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 169 | 1.0447 at (0.02305 ns, 0.0005 pF) | 1.1052 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 0 | 151 | 1.0041 at (0.01 ns, 0.0005 pF) | 1.0309 at (0.988 ns, 0.0069 pF) | 18 | 4.67 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 0 | 169 | 0.9929 at (0.4286 ns, 0.0005 pF) | 1.0474 at (0.01518 ns, 0.09522 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 0 | 166 | 0.9834 at (0.1859 ns, 0.0005 pF) | 1.0160 at (0.035 ns, 0.09522 pF) | 3 | 1.97 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0447 at (0.02305 ns, 0.0005 pF) | 1.1052 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 169 | 0 | 151 | 1.0044 at (0.01 ns, 0.0005 pF) | 1.0309 at (0.988 ns, 0.0069 pF) | 18 | 4.67 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9930 at (0.4286 ns, 0.0005 pF) | 1.0474 at (0.01518 ns, 0.09522 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 169 | 0 | 166 | 0.9834 at (0.1859 ns, 0.0005 pF) | 1.0160 at (0.035 ns, 0.09522 pF) | 3 | 1.97 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0447 at (0.02305 ns, 0.0005 pF) | 1.1052 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 169 | 0 | 151 | 1.0044 at (0.01 ns, 0.0005 pF) | 1.0309 at (0.988 ns, 0.0069 pF) | 18 | 4.67 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9930 at (0.4286 ns, 0.0005 pF) | 1.0474 at (0.01518 ns, 0.09522 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 169 | 0 | 166 | 0.9834 at (0.1859 ns, 0.0005 pF) | 1.0160 at (0.035 ns, 0.09522 pF) | 3 | 1.97 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0447 at (0.02305 ns, 0.0005 pF) | 1.1051 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 169 | 0 | 151 | 1.0041 at (0.01 ns, 0.0005 pF) | 1.0309 at (0.988 ns, 0.0069 pF) | 18 | 4.67 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9929 at (0.4286 ns, 0.0005 pF) | 1.0474 at (0.01518 ns, 0.09522 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 169 | 0 | 166 | 0.9834 at (0.1859 ns, 0.0005 pF) | 1.0160 at (0.035 ns, 0.09522 pF) | 3 | 1.97 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 169 | 1.0447 at (0.01 ns, 0.0005 pF) | 1.1091 at (0.6507 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 151 | 1.0095 at (0.01 ns, 0.0005 pF) | 1.1259 at (0.6507 ns, 0.002877 pF) | 18 | 19.8 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 0 | 169 | 0.9894 at (0.4286 ns, 0.0005 pF) | 1.0476 at (0.1225 ns, 0.09522 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 0 | 168 | 0.9843 at (0.05313 ns, 0.0007744 pF) | 1.0160 at (0.1859 ns, 0.09522 pF) | 1 | 1.87 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0447 at (0.01 ns, 0.0005 pF) | 1.1091 at (0.6507 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 169 | 0 | 151 | 1.0099 at (0.01 ns, 0.0005 pF) | 1.1259 at (0.6507 ns, 0.002877 pF) | 18 | 19.8 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9896 at (0.4286 ns, 0.0005 pF) | 1.0476 at (0.1225 ns, 0.09522 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 169 | 0 | 168 | 0.9843 at (0.05313 ns, 0.0007744 pF) | 1.0160 at (0.1859 ns, 0.09522 pF) | 1 | 1.88 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0447 at (0.01 ns, 0.0005 pF) | 1.1091 at (0.6507 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 169 | 0 | 151 | 1.0099 at (0.01 ns, 0.0005 pF) | 1.1259 at (0.6507 ns, 0.002877 pF) | 18 | 19.8 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9896 at (0.4286 ns, 0.0005 pF) | 1.0476 at (0.1225 ns, 0.09522 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 169 | 0 | 168 | 0.9843 at (0.05313 ns, 0.0007744 pF) | 1.0160 at (0.1859 ns, 0.09522 pF) | 1 | 1.87 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0447 at (0.01 ns, 0.0005 pF) | 1.1091 at (0.6507 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 169 | 0 | 151 | 1.0095 at (0.01 ns, 0.0005 pF) | 1.1259 at (0.6507 ns, 0.002877 pF) | 18 | 19.8 at (1.5 ns, 0.01069 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9894 at (0.4286 ns, 0.0005 pF) | 1.0476 at (0.1225 ns, 0.09522 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 169 | 0 | 168 | 0.9842 at (0.05313 ns, 0.0007744 pF) | 1.0160 at (0.1859 ns, 0.09522 pF) | 1 | 1.88 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 169 | 13 | 169 | 1.0413 at (0.1225 ns, 0.0005 pF) | 1.0643 at (0.988 ns, 0.002065 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 169 | 13 | 148 | 1.0052 at (0.01 ns, 0.0005 pF) | 1.1018 at (0.6507 ns, 0.005317 pF) | 21 | 16.4 at (1.5 ns, 0.02196 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 169 | 13 | 169 | 0.9957 at (0.1859 ns, 0.0005 pF) | 1.0443 at (0.2823 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 169 | 13 | 169 | 0.9959 at (0.05313 ns, 0.001287 pF) | 1.0135 at (0.05313 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 169 | 13 | 169 | 1.0388 at (0.08067 ns, 0.0005 pF) | 1.0629 at (1.5 ns, 0.01369 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 169 | 13 | 148 | 1.0052 at (0.01 ns, 0.0005 pF) | 1.1018 at (0.6507 ns, 0.005317 pF) | 21 | 16.4 at (1.5 ns, 0.02196 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 169 | 13 | 169 | 0.9957 at (0.1859 ns, 0.0005 pF) | 1.0443 at (0.2823 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 169 | 13 | 169 | 0.9873 at (1.5 ns, 0.0005 pF) | 1.0130 at (0.035 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 169 | 13 | 169 | 1.0413 at (0.1225 ns, 0.0005 pF) | 1.0643 at (0.988 ns, 0.002065 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 169 | 13 | 141 | 1.0106 at (0.01 ns, 0.0008023 pF) | 1.1037 at (0.6507 ns, 0.008532 pF) | 28 | 15.6 at (1.5 ns, 0.02196 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 169 | 13 | 169 | 1.0014 at (0.1859 ns, 0.0005 pF) | 1.0469 at (1.5 ns, 0.002065 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 169 | 13 | 169 | 0.9959 at (0.05313 ns, 0.001287 pF) | 1.0135 at (0.05313 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 169 | 13 | 169 | 1.0408 at (0.1225 ns, 0.0005 pF) | 1.0645 at (0.988 ns, 0.002065 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 169 | 13 | 148 | 1.0050 at (0.01 ns, 0.0005 pF) | 1.0998 at (0.6507 ns, 0.005317 pF) | 21 | 16.4 at (1.5 ns, 0.02196 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 169 | 13 | 169 | 0.9967 at (0.1859 ns, 0.0005 pF) | 1.0443 at (0.2823 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 169 | 13 | 169 | 0.9958 at (0.05313 ns, 0.001287 pF) | 1.0136 at (0.035 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 169 | 13 | 169 | 1.0386 at (0.08067 ns, 0.0005 pF) | 1.0631 at (0.988 ns, 0.005317 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 169 | 13 | 148 | 1.0050 at (0.01 ns, 0.0005 pF) | 1.0998 at (0.6507 ns, 0.005317 pF) | 21 | 16.4 at (1.5 ns, 0.02196 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 169 | 13 | 169 | 0.9967 at (0.1859 ns, 0.0005 pF) | 1.0443 at (0.2823 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 169 | 13 | 169 | 0.9877 at (1.5 ns, 0.0005 pF) | 1.0131 at (0.035 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 169 | 13 | 169 | 1.0408 at (0.1225 ns, 0.0005 pF) | 1.0645 at (0.988 ns, 0.002065 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 169 | 13 | 141 | 1.0107 at (0.01 ns, 0.0005 pF) | 1.1038 at (0.2823 ns, 0.0005 pF) | 28 | 15.6 at (1.5 ns, 0.02196 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 169 | 13 | 169 | 1.0004 at (0.1859 ns, 0.0005 pF) | 1.0471 at (1.5 ns, 0.002065 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 169 | 13 | 169 | 0.9958 at (0.05313 ns, 0.001287 pF) | 1.0136 at (0.035 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 169 | 0 | 162 | 1.0397 at (0.035 ns, 0.0005 pF) | 1.1397 at (1.5 ns, 0.01369 pF) | 7 | 23.6 at (1.5 ns, 0.008532 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 169 | 0 | 169 | 1.0176 at (0.01 ns, 0.1456 pF) | 1.0656 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 169 | 0 | 156 | 1.0275 at (0.6507 ns, 0.0008023 pF) | 1.0450 at (0.01 ns, 0.1456 pF) | 13 | 4.51 at (1.5 ns, 0.008532 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 169 | 0 | 133 | 0.9855 at (0.1859 ns, 0.0005 pF) | 1.0153 at (1.5 ns, 0.05655 pF) | 36 | 1.89 at (1.5 ns, 0.03524 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 169 | 0 | 169 | 1.0434 at (0.01 ns, 0.0005 pF) | 1.0978 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 169 | 0 | 148 | 1.0027 at (0.01 ns, 0.0005 pF) | 1.0241 at (0.988 ns, 0.01369 pF) | 21 | 3.51 at (1.5 ns, 0.02196 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 169 | 0 | 169 | 0.9985 at (0.4286 ns, 0.0005 pF) | 1.0449 at (0.1225 ns, 0.1456 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 169 | 0 | 166 | 0.9846 at (0.1859 ns, 0.0005 pF) | 1.0131 at (0.08067 ns, 0.1456 pF) | 3 | 2 at (1.5 ns, 0.0005 pF) |

## Aged faster than fresh

From `build/corners/aged/ci__ff_n40C_1v95/compare.json`: points of the delay and transition tables where the aged value is below the fresh one by more than the zero-shift twin's noise (the largest |twin - fresh| over that table's candidate points, those where aged is below fresh: the twin runs there alone). 1251 such points in 45 of 104 tables. These are findings of design review A2 ("The project's review table", section "Design review of the architecture"), not accuracy misses: the points stay in the EOL library, and `faster.txt` puts one row per table on the pending list (`signoff/pending`).

| cell | arc | table | points compared | faster points | of them below the floor | worst fresh - aged (ps) | twin noise (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 210 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 210 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 210 | 2 | 0 | 0.154 at (0.05313 ns, 0.0005 pF), fresh 23.28, aged 23.12 | 0.0001 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 210 | 36 | 8 | 3.06 at (1.5 ns, 0.0005 pF), fresh 136.48, aged 133.42 | 1.39e-14 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 270 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 270 | 9 | 9 | 1.36 at (1.5 ns, 0.0005 pF), fresh -140.64, aged -142.00 | 1.39e-14 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 270 | 10 | 0 | 0.363 at (0.05313 ns, 0.003605 pF), fresh 21.10, aged 20.74 | 0.0001 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 270 | 89 | 35 | 3.96 at (1.5 ns, 0.0005 pF), fresh 124.45, aged 120.50 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 3 | 3 | 0.0229 at (0.4286 ns, 0.001199 pF), fresh 36.55, aged 36.52 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 169 | 3 | 3 | 0.0229 at (0.4286 ns, 0.001199 pF), fresh 36.55, aged 36.52 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 8 | 0 | 0.124 at (0.1859 ns, 0.0005 pF), fresh 29.91, aged 29.78 | 3.47e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 169 | 4 | 0 | 0.102 at (0.1859 ns, 0.0007744 pF), fresh 23.89, aged 23.79 | 3.47e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 169 | 8 | 0 | 0.124 at (0.1859 ns, 0.0005 pF), fresh 29.91, aged 29.78 | 3.47e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 169 | 4 | 0 | 0.0786 at (0.1859 ns, 0.0007744 pF), fresh 23.79, aged 23.71 | 3.47e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 3 | 3 | 0.906 at (1.5 ns, 0.0005 pF), fresh -19.54, aged -20.44 | 3.47e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 7 | 0 | 0.795 at (0.6507 ns, 0.0005 pF), fresh 118.90, aged 118.10 | 1.39e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 75 | 3 | 1.97 at (1.5 ns, 0.0005 pF), fresh 137.57, aged 135.60 | 0.0002 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 169 | 3 | 3 | 0.906 at (1.5 ns, 0.0005 pF), fresh -19.54, aged -20.44 | 3.47e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 169 | 7 | 0 | 0.777 at (0.6507 ns, 0.0005 pF), fresh 118.81, aged 118.04 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 169 | 75 | 3 | 1.97 at (1.5 ns, 0.0005 pF), fresh 137.57, aged 135.60 | 0.0002 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 169 | 3 | 3 | 0.906 at (1.5 ns, 0.0005 pF), fresh -19.54, aged -20.44 | 3.47e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 169 | 7 | 0 | 0.777 at (0.6507 ns, 0.0005 pF), fresh 118.81, aged 118.04 | 1.39e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 169 | 75 | 3 | 1.97 at (1.5 ns, 0.0005 pF), fresh 137.57, aged 135.60 | 0.0002 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 169 | 3 | 3 | 0.904 at (1.5 ns, 0.0005 pF), fresh -19.60, aged -20.50 | 1.73e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 169 | 7 | 0 | 0.795 at (0.6507 ns, 0.0005 pF), fresh 118.90, aged 118.10 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 169 | 75 | 3 | 1.97 at (1.5 ns, 0.0005 pF), fresh 137.34, aged 135.37 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 10 | 0 | 0.905 at (0.4286 ns, 0.0005 pF), fresh 85.78, aged 84.87 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 73 | 1 | 1.87 at (1.5 ns, 0.0005 pF), fresh 149.42, aged 147.55 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 169 | 10 | 0 | 0.893 at (0.4286 ns, 0.0005 pF), fresh 85.69, aged 84.79 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 169 | 73 | 1 | 1.88 at (1.5 ns, 0.0005 pF), fresh 149.42, aged 147.54 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 169 | 10 | 0 | 0.894 at (0.4286 ns, 0.0005 pF), fresh 85.69, aged 84.79 | 1.39e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 169 | 73 | 1 | 1.87 at (1.5 ns, 0.0005 pF), fresh 149.42, aged 147.55 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 169 | 10 | 0 | 0.905 at (0.4286 ns, 0.0005 pF), fresh 85.78, aged 84.87 | 1.39e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 169 | 73 | 1 | 1.88 at (1.5 ns, 0.0005 pF), fresh 149.17, aged 147.29 | 0.0001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 169 | 4 | 0 | 0.423 at (0.1859 ns, 0.0005 pF), fresh 99.32, aged 98.89 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 169 | 24 | 0 | 0.24 at (1.5 ns, 0.0005 pF), fresh 200.85, aged 200.61 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 169 | 4 | 0 | 0.423 at (0.1859 ns, 0.0005 pF), fresh 99.32, aged 98.89 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 169 | 80 | 0 | 1.97 at (1.5 ns, 0.0005 pF), fresh 154.42, aged 152.46 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 169 | 24 | 0 | 0.24 at (1.5 ns, 0.0005 pF), fresh 200.85, aged 200.61 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 169 | 4 | 0 | 0.337 at (0.1859 ns, 0.0005 pF), fresh 101.49, aged 101.15 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 169 | 24 | 0 | 0.296 at (1.5 ns, 0.0005 pF), fresh 197.36, aged 197.06 | 0.0003 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 169 | 4 | 0 | 0.337 at (0.1859 ns, 0.0005 pF), fresh 101.49, aged 101.15 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 169 | 80 | 0 | 1.9 at (1.5 ns, 0.0005 pF), fresh 155.11, aged 153.21 | 0.0001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 169 | 24 | 0 | 0.296 at (1.5 ns, 0.0005 pF), fresh 197.36, aged 197.06 | 0.0003 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 169 | 39 | 14 | 0.368 at (0.4286 ns, 0.0005 pF), fresh 28.67, aged 28.31 | 0.0001 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 169 | 5 | 5 | 1.76 at (1.5 ns, 0.0005 pF), fresh -21.18, aged -22.95 | 0.00014 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 169 | 2 | 0 | 0.149 at (0.4286 ns, 0.0005 pF), fresh 102.01, aged 101.86 | 0 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 169 | 85 | 3 | 2 at (1.5 ns, 0.0005 pF), fresh 141.32, aged 139.31 | 0.0001 |

## Aged / fresh, every point above the floor

One panel per table; cells stacked, with their point counts in the legend.

![aged / fresh per point](eol_ci_ff_n40C_1v95_ratios.png)

## EOL characterisation

| command | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|
| `bondbreak age --profile profiles/ci.toml --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2` | 68 | 68 | 424.9 |
