# EOL library ci__tt_025C_1v80: make signoff and make paths of 2026-12-21 at commit e94d546; sign-off verdict PASS

| run | profile | timing corner | EOL Liberty | fresh Liberty | sign-off report | verdict |
|---|---|---|---|---|---|---|
| make signoff and make paths of 2026-12-21 at commit e94d546 | ci | tt_025C_1v80 | `build/lib/eol/ci__tt_025C_1v80.lib` | `build/lib/fresh/tt_025C_1v80.lib` | `build/signoff/aged/report.json` | **PASS** |

## Ledger

From `build/aged/ci__tt_025C_1v80/ledger.csv`: per transistor, the mission's AGE (HCD, NMOS) or t_eff (NBTI, PMOS), the threshold shift dVth, the shares of edges and of held states in the per-walk age or stress, and the edges that add to it. Devices of one cell with identical figures share a row.

| cell | devices | model | mechanism | mission | dVth (mV) | edge share (%) | hold share (%) | events |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | X0 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 2.589e+05 V^2 s | 31.44 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__inv_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 0.60 | 99.40 | 2 |
| sky130_fd_sc_hd__inv_8 | 8: X0, X1, X4, X5, X7, X9, X10, X14 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 0.60 | 99.40 | 2 |
| sky130_fd_sc_hd__inv_8 | 6: X2, X3, X8, X11, X12, X13 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 4.894e+04 V^2 s | 13.71 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__inv_8 | 2: X6, X15 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 4.895e+04 V^2 s | 13.71 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | X0 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 1.516e+08 s | 36.78 | 2.44 | 97.56 | 25 |
| sky130_fd_sc_hd__a2bb2oi_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 2.37 | 97.63 | 40 |
| sky130_fd_sc_hd__a2bb2oi_1 | X2 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 2.37 | 97.63 | 40 |
| sky130_fd_sc_hd__a2bb2oi_1 | X3 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 4.444e+04 V^2 s | 13.06 | 100.00 | 0.00 | 4 |
| sky130_fd_sc_hd__a2bb2oi_1 | X4 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.411e+08 s | 42.18 | 2.46 | 97.54 | 49 |
| sky130_fd_sc_hd__a2bb2oi_1 | X5 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 1.203e+05 V^2 s | 21.46 | 100.00 | 0.00 | 15 |
| sky130_fd_sc_hd__a2bb2oi_1 | X6 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 2.144e+05 V^2 s | 28.61 | 100.00 | 0.00 | 6 |
| sky130_fd_sc_hd__a2bb2oi_1 | X7 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 9367 V^2 s | 6.00 | 100.00 | 0.00 | 6 |
| sky130_fd_sc_hd__a2bb2oi_1 | X8 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 2.38 | 97.62 | 40 |
| sky130_fd_sc_hd__a2bb2oi_1 | X9 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 5.568e+04 V^2 s | 14.62 | 100.00 | 0.00 | 4 |
| sky130_fd_sc_hd__mux2i_2 | X0 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 8.404e+04 V^2 s | 17.95 | 100.00 | 0.00 | 8 |
| sky130_fd_sc_hd__mux2i_2 | 2: X1, X10 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 2.273e+08 s | 39.39 | 1.85 | 98.15 | 15 |
| sky130_fd_sc_hd__mux2i_2 | 2: X2, X3 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.03e+08 s | 41.35 | 1.80 | 98.20 | 16 |
| sky130_fd_sc_hd__mux2i_2 | 2: X4, X6 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 1.79 | 98.21 | 16 |
| sky130_fd_sc_hd__mux2i_2 | X5 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 8.405e+04 V^2 s | 17.95 | 100.00 | 0.00 | 8 |
| sky130_fd_sc_hd__mux2i_2 | 2: X7, X11 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 2.274e+08 s | 39.39 | 1.85 | 98.15 | 15 |
| sky130_fd_sc_hd__mux2i_2 | 2: X8, X13 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 6669 V^2 s | 5.06 | 100.00 | 0.00 | 2 |
| sky130_fd_sc_hd__mux2i_2 | X9 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 5270 V^2 s | 4.50 | 100.00 | 0.00 | 4 |
| sky130_fd_sc_hd__mux2i_2 | X12 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 8.298e+04 V^2 s | 17.83 | 100.00 | 0.00 | 8 |
| sky130_fd_sc_hd__mux2i_2 | X14 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 5270 V^2 s | 4.50 | 100.00 | 0.00 | 4 |
| sky130_fd_sc_hd__mux2i_2 | X15 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 8.298e+04 V^2 s | 17.83 | 100.00 | 0.00 | 8 |
| sky130_fd_sc_hd__mux2i_2 | X16 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 1.78 | 98.22 | 16 |
| sky130_fd_sc_hd__mux2i_2 | X17 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 1.213e+05 V^2 s | 21.55 | 100.00 | 0.00 | 4 |

The NMOS shifts carry the dynamic-stress correction of the profile's [hci.dynamic]. The largest nu is 0.2649 (sky130_fd_sc_hd__inv_8 X6), and the correction adds at most 0.0187 mV to a shift (sky130_fd_sc_hd__inv_1 X0). The dynamic-stress report of profile ci gives each NMOS's figures.

## Aged / fresh per table

Over the points whose (index_1, index_2) pair both tables hold: aged / fresh where the fresh value is at least max(2 ps, 10 % of the input slew) (a ratio of a near-zero or negative delay says nothing: design review A3); below that floor, the number of points and the largest |aged - fresh|.

| cell | arc | table | points on both grids | aged points not on the fresh grid | above the floor | least aged / fresh | greatest aged / fresh | below the floor | largest \|aged - fresh\| below the floor (ps) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 169 | 0 | 169 | 1.0458 at (0.05313 ns, 0.0008171 pF) | 1.1024 at (0.6507 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 169 | 0 | 152 | 1.0315 at (0.01 ns, 0.0005 pF) | 1.2172 at (0.4286 ns, 0.001335 pF) | 17 | 35.8 at (1.5 ns, 0.005826 pF) |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 169 | 0 | 169 | 0.9858 at (0.08067 ns, 0.0005 pF) | 1.0755 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 169 | 0 | 167 | 0.9928 at (0.035 ns, 0.0008171 pF) | 1.0346 at (0.05313 ns, 0.1813 pF) | 2 | 4.96 at (1.5 ns, 0.0008171 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 182 | 0 | 182 | 1.0424 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 182 | 0 | 145 | 1.0124 at (0.01 ns, 0.02275 pF) | 1.0939 at (0.2823 ns, 0.003373 pF) | 37 | 12.1 at (1.5 ns, 0.04299 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 182 | 0 | 177 | 0.9721 at (0.05313 ns, 0.0005 pF) | 1.0561 at (1.5 ns, 0.006373 pF) | 5 | 7.64 at (1.5 ns, 0.001785 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 182 | 0 | 167 | 0.9924 at (0.02305 ns, 0.001785 pF) | 1.0241 at (1.5 ns, 0.01204 pF) | 15 | 3.31 at (1.5 ns, 0.006373 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 169 | 1.0482 at (0.1225 ns, 0.0005 pF) | 1.0936 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 169 | 1.0414 at (0.01518 ns, 0.06959 pF) | 1.1116 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 159 | 1.0439 at (0.6507 ns, 0.0005 pF) | 1.0633 at (0.02305 ns, 0.06959 pF) | 10 | 7.65 at (1.5 ns, 0.00391 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 0 | 143 | 1.0066 at (0.2823 ns, 0.0005 pF) | 1.0316 at (0.01518 ns, 0.0089 pF) | 26 | 2.29 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 169 | 0 | 169 | 1.0392 at (0.08067 ns, 0.0005 pF) | 1.1016 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0417 at (0.01518 ns, 0.06959 pF) | 1.1122 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 169 | 0 | 151 | 1.0415 at (0.4286 ns, 0.0007544 pF) | 1.0616 at (0.01 ns, 0.06959 pF) | 18 | 6.61 at (1.5 ns, 0.005899 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 169 | 0 | 138 | 1.0094 at (0.2823 ns, 0.0005 pF) | 1.0352 at (0.01 ns, 0.0005 pF) | 31 | 2.23 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 169 | 0 | 169 | 1.0482 at (0.1225 ns, 0.0005 pF) | 1.0936 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 169 | 0 | 169 | 1.0414 at (0.01518 ns, 0.06959 pF) | 1.1116 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 169 | 0 | 159 | 1.0439 at (0.6507 ns, 0.0005 pF) | 1.0633 at (0.02305 ns, 0.06959 pF) | 10 | 7.65 at (1.5 ns, 0.00391 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 169 | 0 | 143 | 1.0066 at (0.2823 ns, 0.0005 pF) | 1.0316 at (0.01518 ns, 0.0089 pF) | 26 | 2.29 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 169 | 0 | 169 | 1.0450 at (0.1225 ns, 0.0005 pF) | 1.0992 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0417 at (0.01518 ns, 0.06959 pF) | 1.1121 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 169 | 0 | 157 | 1.0446 at (0.4286 ns, 0.0005 pF) | 1.0636 at (0.02305 ns, 0.06959 pF) | 12 | 6.74 at (1.5 ns, 0.00391 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 169 | 0 | 138 | 1.0093 at (0.2823 ns, 0.0005 pF) | 1.0352 at (0.02305 ns, 0.0007544 pF) | 31 | 2.24 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 169 | 1.0512 at (0.08067 ns, 0.0005 pF) | 1.1033 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 169 | 1.0400 at (0.1859 ns, 0.06959 pF) | 1.0844 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 160 | 1.0422 at (0.6507 ns, 0.0005 pF) | 1.0633 at (0.01518 ns, 0.06959 pF) | 9 | 7.38 at (1.5 ns, 0.00391 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 0 | 145 | 0.9991 at (0.2823 ns, 0.0005 pF) | 1.0315 at (0.02305 ns, 0.0089 pF) | 24 | 2.95 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 169 | 0 | 167 | 1.0424 at (0.08067 ns, 0.0005 pF) | 1.1122 at (1.5 ns, 0.001138 pF) | 2 | 16.9 at (1.5 ns, 0.0007544 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0402 at (0.1859 ns, 0.06959 pF) | 1.0852 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 169 | 0 | 152 | 1.0341 at (0.4286 ns, 0.0005 pF) | 1.0616 at (0.02305 ns, 0.06959 pF) | 17 | 6.23 at (1.5 ns, 0.005899 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 169 | 0 | 139 | 1.0012 at (0.2823 ns, 0.0007544 pF) | 1.0350 at (0.01 ns, 0.0005 pF) | 30 | 3 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 169 | 0 | 169 | 1.0512 at (0.08067 ns, 0.0005 pF) | 1.1033 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 169 | 0 | 169 | 1.0400 at (0.1859 ns, 0.06959 pF) | 1.0844 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 169 | 0 | 160 | 1.0422 at (0.6507 ns, 0.0005 pF) | 1.0633 at (0.01518 ns, 0.06959 pF) | 9 | 7.38 at (1.5 ns, 0.00391 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 169 | 0 | 145 | 0.9991 at (0.2823 ns, 0.0005 pF) | 1.0315 at (0.02305 ns, 0.0089 pF) | 24 | 2.95 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 169 | 0 | 169 | 1.0483 at (0.08067 ns, 0.0005 pF) | 1.1138 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0402 at (0.1859 ns, 0.06959 pF) | 1.0850 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 169 | 0 | 157 | 1.0422 at (0.4286 ns, 0.0005 pF) | 1.0636 at (0.02305 ns, 0.06959 pF) | 12 | 6.33 at (1.5 ns, 0.00391 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 169 | 0 | 139 | 1.0023 at (0.2823 ns, 0.0005 pF) | 1.0354 at (0.01518 ns, 0.0005 pF) | 30 | 2.99 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 169 | 1.0568 at (0.05313 ns, 0.0005 pF) | 1.1234 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 0 | 165 | 1.0051 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 4 | 4.08 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 0 | 169 | 0.9886 at (0.988 ns, 0.0005 pF) | 1.0633 at (0.035 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 0 | 169 | 0.9824 at (0.4286 ns, 0.0005 pF) | 1.0190 at (0.08067 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0568 at (0.05313 ns, 0.0005 pF) | 1.1234 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 169 | 0 | 165 | 1.0053 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 4 | 4.08 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9887 at (0.988 ns, 0.0005 pF) | 1.0633 at (0.035 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 169 | 0 | 169 | 0.9824 at (0.4286 ns, 0.0005 pF) | 1.0190 at (0.08067 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0568 at (0.05313 ns, 0.0005 pF) | 1.1234 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 169 | 0 | 165 | 1.0053 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 4 | 4.08 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9887 at (0.988 ns, 0.0005 pF) | 1.0633 at (0.035 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 169 | 0 | 169 | 0.9824 at (0.4286 ns, 0.0005 pF) | 1.0190 at (0.08067 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0568 at (0.08067 ns, 0.0005 pF) | 1.1234 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 169 | 0 | 165 | 1.0050 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 4 | 4.07 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9886 at (0.988 ns, 0.0005 pF) | 1.0633 at (0.035 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 169 | 0 | 169 | 0.9824 at (0.4286 ns, 0.0005 pF) | 1.0190 at (0.08067 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 169 | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 165 | 1.0091 at (0.01 ns, 0.0005 pF) | 1.1319 at (1.5 ns, 0.002591 pF) | 4 | 19.5 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 0 | 169 | 0.9852 at (0.988 ns, 0.0005 pF) | 1.0636 at (0.08067 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 0 | 169 | 0.9826 at (0.08067 ns, 0.0005 pF) | 1.0190 at (0.01518 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 169 | 0 | 165 | 1.0095 at (0.01 ns, 0.0005 pF) | 1.1319 at (1.5 ns, 0.002591 pF) | 4 | 19.5 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9853 at (0.988 ns, 0.0005 pF) | 1.0636 at (0.08067 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 169 | 0 | 169 | 0.9826 at (0.08067 ns, 0.0005 pF) | 1.0190 at (0.01518 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 169 | 0 | 165 | 1.0095 at (0.01 ns, 0.0005 pF) | 1.1319 at (1.5 ns, 0.002591 pF) | 4 | 19.5 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9853 at (0.988 ns, 0.0005 pF) | 1.0636 at (0.08067 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 169 | 0 | 169 | 0.9826 at (0.08067 ns, 0.0005 pF) | 1.0190 at (0.01518 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 169 | 0 | 165 | 1.0091 at (0.01 ns, 0.0005 pF) | 1.1320 at (1.5 ns, 0.002591 pF) | 4 | 19.5 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9852 at (0.988 ns, 0.0005 pF) | 1.0636 at (0.01518 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 169 | 0 | 169 | 0.9826 at (0.08067 ns, 0.0005 pF) | 1.0190 at (0.01518 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 169 | 0 | 169 | 1.0481 at (0.1859 ns, 0.0007826 pF) | 1.0876 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 169 | 0 | 164 | 1.0059 at (0.01 ns, 0.0005 pF) | 1.1083 at (1.5 ns, 0.004696 pF) | 5 | 15.7 at (1.5 ns, 0.003 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 169 | 0 | 169 | 0.9891 at (0.2823 ns, 0.0005 pF) | 1.0592 at (0.4286 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 169 | 0 | 169 | 0.9946 at (0.08067 ns, 0.0005 pF) | 1.0194 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 169 | 0 | 169 | 1.0471 at (0.1225 ns, 0.0005 pF) | 1.0889 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 169 | 0 | 164 | 1.0059 at (0.01 ns, 0.0005 pF) | 1.1083 at (1.5 ns, 0.004696 pF) | 5 | 15.7 at (1.5 ns, 0.003 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 169 | 0 | 169 | 0.9891 at (0.2823 ns, 0.0005 pF) | 1.0592 at (0.4286 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 169 | 0 | 169 | 0.9886 at (0.08067 ns, 0.0005 pF) | 1.0155 at (0.1859 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 169 | 0 | 169 | 1.0481 at (0.1859 ns, 0.0007826 pF) | 1.0876 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 169 | 0 | 157 | 1.0130 at (0.01 ns, 0.0005 pF) | 1.1110 at (0.6507 ns, 0.0005 pF) | 12 | 17 at (1.5 ns, 0.00735 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 169 | 0 | 169 | 0.9998 at (0.2823 ns, 0.0005 pF) | 1.0601 at (0.02305 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 169 | 0 | 169 | 0.9946 at (0.08067 ns, 0.0005 pF) | 1.0194 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 169 | 0 | 169 | 1.0482 at (0.1859 ns, 0.0007826 pF) | 1.0880 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 169 | 0 | 164 | 1.0058 at (0.01 ns, 0.0005 pF) | 1.1061 at (1.5 ns, 0.004696 pF) | 5 | 15.7 at (1.5 ns, 0.003 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 169 | 0 | 169 | 0.9906 at (0.2823 ns, 0.0005 pF) | 1.0592 at (0.035 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 169 | 0 | 169 | 0.9945 at (0.08067 ns, 0.0005 pF) | 1.0194 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 169 | 0 | 169 | 1.0466 at (0.1225 ns, 0.0005 pF) | 1.0893 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 169 | 0 | 164 | 1.0058 at (0.01 ns, 0.0005 pF) | 1.1061 at (1.5 ns, 0.004696 pF) | 5 | 15.7 at (1.5 ns, 0.003 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 169 | 0 | 169 | 0.9906 at (0.2823 ns, 0.0005 pF) | 1.0592 at (0.035 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 169 | 0 | 169 | 0.9888 at (0.08067 ns, 0.0005 pF) | 1.0156 at (0.1859 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 169 | 0 | 169 | 1.0482 at (0.1859 ns, 0.0007826 pF) | 1.0880 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 169 | 0 | 157 | 1.0132 at (0.01 ns, 0.0005 pF) | 1.1109 at (0.6507 ns, 0.0005 pF) | 12 | 17 at (1.5 ns, 0.00735 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 169 | 0 | 169 | 0.9996 at (0.2823 ns, 0.0007826 pF) | 1.0601 at (0.02305 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 169 | 0 | 169 | 0.9945 at (0.08067 ns, 0.0005 pF) | 1.0194 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 169 | 0 | 169 | 1.0494 at (0.08067 ns, 0.0005 pF) | 1.1268 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 169 | 0 | 169 | 1.0231 at (0.01 ns, 0.108 pF) | 1.0846 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 169 | 0 | 159 | 1.0434 at (0.6507 ns, 0.0005 pF) | 1.0602 at (0.01 ns, 0.108 pF) | 10 | 5.78 at (1.5 ns, 0.004696 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 169 | 0 | 138 | 0.9912 at (0.2823 ns, 0.0005 pF) | 1.0156 at (0.08067 ns, 0.108 pF) | 31 | 1.82 at (1.5 ns, 0.02818 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 169 | 0 | 169 | 1.0565 at (0.05313 ns, 0.0005 pF) | 1.1176 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 169 | 0 | 164 | 1.0039 at (0.01 ns, 0.0005 pF) | 1.0231 at (1.5 ns, 0.00735 pF) | 5 | 3.1 at (1.5 ns, 0.003 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 169 | 0 | 169 | 0.9960 at (0.988 ns, 0.0005 pF) | 1.0601 at (0.4286 ns, 0.108 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 169 | 0 | 169 | 0.9839 at (0.4286 ns, 0.0005 pF) | 1.0156 at (0.01518 ns, 0.108 pF) | 0 | no point below the floor |

## Aged faster than fresh

From `build/aged/ci__tt_025C_1v80/compare.json`: points of the delay and transition tables where the aged value is below the fresh one by more than the zero-shift twin's noise (the largest |twin - fresh| over that table's candidate points, those where aged is below fresh: the twin runs there alone). 1072 such points in 43 of 104 tables. These are findings of the design review table, row A2, not accuracy misses: the points stay in the EOL library, and `faster.txt` puts one row per table on the pending list (`signoff/pending`).

| cell | arc | table | points compared | faster points | of them below the floor | worst fresh - aged (ps) | twin noise (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 169 | 7 | 0 | 0.421 at (0.08067 ns, 0.0005 pF), fresh 29.55, aged 29.13 | 0.0002 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 169 | 20 | 0 | 0.0939 at (0.035 ns, 0.0008171 pF), fresh 13.10, aged 13.01 | 6.94e-15 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 182 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 182 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 182 | 12 | 0 | 0.5 at (0.05313 ns, 0.0005 pF), fresh 17.91, aged 17.41 | 0.0001 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 182 | 34 | 0 | 0.0573 at (0.02305 ns, 0.001785 pF), fresh 7.52, aged 7.46 | 6.94e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 5 | 5 | 0.254 at (0.988 ns, 0.001138 pF), fresh 55.60, aged 55.34 | 0.0012 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 169 | 5 | 5 | 0.113 at (0.988 ns, 0.001138 pF), fresh 44.69, aged 44.58 | 0.0002 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 169 | 5 | 5 | 0.254 at (0.988 ns, 0.001138 pF), fresh 55.60, aged 55.34 | 0.0012 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 169 | 5 | 5 | 0.0974 at (0.988 ns, 0.001138 pF), fresh 44.52, aged 44.43 | 0.0002 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 6 | 3 | 0.0367 at (0.4286 ns, 0.0005 pF), fresh 44.27, aged 44.23 | 0.0007 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 169 | 2 | 2 | 0.0311 at (0.4286 ns, 0.0005 pF), fresh 34.10, aged 34.07 | 6.94e-15 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 169 | 6 | 3 | 0.0367 at (0.4286 ns, 0.0005 pF), fresh 44.27, aged 44.23 | 0.0007 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 169 | 1 | 1 | 0.0131 at (0.4286 ns, 0.0005 pF), fresh 33.95, aged 33.93 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 12 | 0 | 2.05 at (1.5 ns, 0.0005 pF), fresh 204.69, aged 202.64 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 67 | 0 | 1.65 at (0.988 ns, 0.0005 pF), fresh 117.38, aged 115.73 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 169 | 12 | 0 | 2.03 at (1.5 ns, 0.0005 pF), fresh 204.51, aged 202.48 | 5.55e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 169 | 67 | 0 | 1.65 at (0.988 ns, 0.0005 pF), fresh 117.38, aged 115.72 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 169 | 12 | 0 | 2.03 at (1.5 ns, 0.0005 pF), fresh 204.51, aged 202.48 | 5.55e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 169 | 67 | 0 | 1.65 at (0.988 ns, 0.0005 pF), fresh 117.38, aged 115.73 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 169 | 12 | 0 | 2.05 at (1.5 ns, 0.0005 pF), fresh 204.69, aged 202.64 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 169 | 67 | 0 | 1.65 at (0.988 ns, 0.0005 pF), fresh 117.04, aged 115.38 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 12 | 0 | 2.33 at (1.5 ns, 0.0005 pF), fresh 193.24, aged 190.90 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 64 | 0 | 0.937 at (0.4286 ns, 0.0005 pF), fresh 80.15, aged 79.21 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 169 | 12 | 0 | 2.32 at (1.5 ns, 0.0005 pF), fresh 192.99, aged 190.67 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 169 | 65 | 0 | 0.938 at (0.4286 ns, 0.0005 pF), fresh 80.15, aged 79.21 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 169 | 12 | 0 | 2.33 at (1.5 ns, 0.0005 pF), fresh 192.99, aged 190.67 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 169 | 64 | 0 | 0.937 at (0.4286 ns, 0.0005 pF), fresh 80.15, aged 79.21 | 5.55e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 169 | 13 | 0 | 2.33 at (1.5 ns, 0.0005 pF), fresh 193.24, aged 190.90 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 169 | 65 | 0 | 0.932 at (0.4286 ns, 0.0005 pF), fresh 79.81, aged 78.88 | 5.55e-14 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 169 | 5 | 0 | 1.45 at (0.2823 ns, 0.0005 pF), fresh 133.07, aged 131.62 | 2.78e-14 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 169 | 25 | 0 | 0.22 at (0.08067 ns, 0.0005 pF), fresh 40.70, aged 40.48 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 169 | 5 | 0 | 1.45 at (0.2823 ns, 0.0005 pF), fresh 133.07, aged 131.62 | 2.78e-14 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 169 | 57 | 0 | 0.56 at (0.2823 ns, 0.0005 pF), fresh 62.78, aged 62.22 | 0.0003 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 169 | 1 | 0 | 0.021 at (0.2823 ns, 0.0005 pF), fresh 107.36, aged 107.34 | 0 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 169 | 25 | 0 | 0.22 at (0.08067 ns, 0.0005 pF), fresh 40.70, aged 40.48 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 169 | 5 | 0 | 1.28 at (0.2823 ns, 0.0005 pF), fresh 135.72, aged 134.45 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 169 | 24 | 0 | 0.218 at (0.08067 ns, 0.0005 pF), fresh 39.80, aged 39.58 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 169 | 5 | 0 | 1.28 at (0.2823 ns, 0.0005 pF), fresh 135.72, aged 134.45 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 169 | 57 | 0 | 0.596 at (0.2823 ns, 0.0005 pF), fresh 63.23, aged 62.64 | 0.0003 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 169 | 1 | 0 | 0.045 at (0.2823 ns, 0.0007826 pF), fresh 108.49, aged 108.45 | 0 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 169 | 24 | 0 | 0.218 at (0.08067 ns, 0.0005 pF), fresh 39.80, aged 39.58 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 169 | 26 | 20 | 0.419 at (0.6507 ns, 0.0005 pF), fresh 37.97, aged 37.55 | 0.0033 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 169 | 6 | 0 | 0.674 at (0.988 ns, 0.0005 pF), fresh 170.37, aged 169.70 | 2.78e-14 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 169 | 75 | 0 | 1.54 at (0.988 ns, 0.0005 pF), fresh 119.60, aged 118.06 | 0.001 |

## Aged / fresh, every point above the floor

One panel per table; cells stacked, with their point counts in the legend.

![aged / fresh per point](eol_ci_tt_025C_1v80_ratios.png)

## EOL characterisation

| command | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|
| `bondbreak age --profile profiles/ci.toml --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2` | 60 | 60 | 164.2 |
