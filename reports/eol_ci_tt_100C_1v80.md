# EOL library ci__tt_100C_1v80: make signoff and make paths of 2026-12-21 at commit e94d546; sign-off verdict PASS

| run | profile | timing corner | EOL Liberty | fresh Liberty | sign-off report | verdict |
|---|---|---|---|---|---|---|
| make signoff and make paths of 2026-12-21 at commit e94d546 | ci | tt_100C_1v80 | `build/lib/eol/ci__tt_100C_1v80.lib` | `build/lib/fresh/tt_100C_1v80.lib` | `build/signoff/aged/report.json` | **PASS** |

## Ledger

From `build/aged/ci__tt_100C_1v80/ledger.csv`: per transistor, the mission's AGE (HCD, NMOS) or t_eff (NBTI, PMOS), the threshold shift dVth, the shares of edges and of held states in the per-walk age or stress, and the edges that add to it. Devices of one cell with identical figures share a row.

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
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 169 | 0 | 169 | 1.0435 at (0.05313 ns, 0.001343 pF) | 1.0818 at (0.2823 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 169 | 0 | 153 | 1.0307 at (0.01 ns, 0.0005 pF) | 1.1898 at (0.6507 ns, 0.002201 pF) | 16 | 27 at (1.5 ns, 0.005911 pF) |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 169 | 0 | 169 | 0.9907 at (0.08067 ns, 0.0008194 pF) | 1.0541 at (1.5 ns, 0.003607 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 169 | 0 | 168 | 0.9949 at (0.035 ns, 0.0005 pF) | 1.0323 at (0.4286 ns, 0.1877 pF) | 1 | 0.377 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 169 | 0 | 169 | 1.0412 at (0.035 ns, 0.003408 pF) | 1.1085 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 169 | 0 | 140 | 1.0121 at (0.01 ns, 0.02323 pF) | 1.0507 at (0.2823 ns, 0.003408 pF) | 29 | 5.46 at (1.5 ns, 0.04405 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 169 | 0 | 165 | 0.9773 at (0.05313 ns, 0.001798 pF) | 1.0465 at (0.4286 ns, 1.079 pF) | 4 | 3.16 at (1.5 ns, 0.003408 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 169 | 0 | 161 | 0.9914 at (0.02305 ns, 0.0005 pF) | 1.0138 at (0.1225 ns, 1.079 pF) | 8 | 1.45 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 169 | 1.0414 at (0.08067 ns, 0.0005 pF) | 1.0620 at (1.5 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 169 | 1.0371 at (0.01 ns, 0.07234 pF) | 1.0921 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 159 | 1.0310 at (0.6507 ns, 0.0005 pF) | 1.0532 at (0.2823 ns, 0.07234 pF) | 10 | 5.49 at (1.5 ns, 0.003973 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 0 | 147 | 1.0098 at (0.4286 ns, 0.001146 pF) | 1.0292 at (0.035 ns, 0.07234 pF) | 22 | 2.68 at (1.5 ns, 0.01378 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 169 | 0 | 169 | 1.0339 at (0.08067 ns, 0.0005 pF) | 1.0639 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0376 at (0.01 ns, 0.07234 pF) | 1.0929 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 169 | 0 | 152 | 1.0238 at (0.4286 ns, 0.0005 pF) | 1.0520 at (0.02305 ns, 0.07234 pF) | 17 | 4.71 at (1.5 ns, 0.006014 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 169 | 0 | 141 | 1.0125 at (0.4286 ns, 0.002625 pF) | 1.0323 at (0.01518 ns, 0.0005 pF) | 28 | 3.39 at (1.5 ns, 0.02086 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 169 | 0 | 169 | 1.0414 at (0.08067 ns, 0.0005 pF) | 1.0620 at (1.5 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 169 | 0 | 169 | 1.0371 at (0.01 ns, 0.07234 pF) | 1.0921 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 169 | 0 | 159 | 1.0310 at (0.6507 ns, 0.0005 pF) | 1.0532 at (0.2823 ns, 0.07234 pF) | 10 | 5.49 at (1.5 ns, 0.003973 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 169 | 0 | 147 | 1.0098 at (0.4286 ns, 0.001146 pF) | 1.0292 at (0.035 ns, 0.07234 pF) | 22 | 2.68 at (1.5 ns, 0.01378 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 169 | 0 | 169 | 1.0382 at (0.08067 ns, 0.0005 pF) | 1.0623 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0375 at (0.01 ns, 0.07234 pF) | 1.0928 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 169 | 0 | 157 | 1.0305 at (0.4286 ns, 0.0005 pF) | 1.0534 at (0.2823 ns, 0.07234 pF) | 12 | 4.76 at (1.5 ns, 0.003973 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 169 | 0 | 141 | 1.0130 at (0.4286 ns, 0.002625 pF) | 1.0333 at (0.01518 ns, 0.0005 pF) | 28 | 3.4 at (1.5 ns, 0.02086 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 169 | 1.0440 at (0.08067 ns, 0.0005 pF) | 1.0731 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 169 | 1.0365 at (0.1225 ns, 0.07234 pF) | 1.0681 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 159 | 1.0285 at (0.6507 ns, 0.0005 pF) | 1.0532 at (0.02305 ns, 0.07234 pF) | 10 | 5.1 at (1.5 ns, 0.003973 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 0 | 146 | 1.0111 at (0.4286 ns, 0.0005 pF) | 1.0293 at (0.08067 ns, 0.07234 pF) | 23 | 3.57 at (1.5 ns, 0.02086 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 169 | 0 | 166 | 1.0366 at (0.08067 ns, 0.0005 pF) | 1.0773 at (1.5 ns, 0.001734 pF) | 3 | 11.4 at (1.5 ns, 0.001146 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0370 at (0.1225 ns, 0.07234 pF) | 1.0689 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 169 | 0 | 152 | 1.0211 at (0.4286 ns, 0.0005 pF) | 1.0520 at (0.02305 ns, 0.07234 pF) | 17 | 4.26 at (1.5 ns, 0.006014 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 169 | 0 | 141 | 1.0131 at (0.2823 ns, 0.0005 pF) | 1.0322 at (0.01518 ns, 0.0005 pF) | 28 | 3.54 at (1.5 ns, 0.02086 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 169 | 0 | 169 | 1.0440 at (0.08067 ns, 0.0005 pF) | 1.0731 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 169 | 0 | 169 | 1.0365 at (0.1225 ns, 0.07234 pF) | 1.0681 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 169 | 0 | 159 | 1.0285 at (0.6507 ns, 0.0005 pF) | 1.0532 at (0.02305 ns, 0.07234 pF) | 10 | 5.1 at (1.5 ns, 0.003973 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 169 | 0 | 146 | 1.0111 at (0.4286 ns, 0.0005 pF) | 1.0293 at (0.08067 ns, 0.07234 pF) | 23 | 3.57 at (1.5 ns, 0.02086 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 169 | 0 | 167 | 1.0411 at (0.08067 ns, 0.0005 pF) | 1.0770 at (1.5 ns, 0.001146 pF) | 2 | 11.5 at (1.5 ns, 0.0007568 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 169 | 0 | 169 | 1.0369 at (0.1225 ns, 0.07234 pF) | 1.0688 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 169 | 0 | 157 | 1.0283 at (0.4286 ns, 0.0005 pF) | 1.0534 at (0.02305 ns, 0.07234 pF) | 12 | 4.33 at (1.5 ns, 0.003973 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 169 | 0 | 141 | 1.0138 at (0.2823 ns, 0.0005 pF) | 1.0329 at (0.01518 ns, 0.0005 pF) | 28 | 3.55 at (1.5 ns, 0.02086 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 169 | 1.0526 at (0.035 ns, 0.0005 pF) | 1.1157 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 0 | 165 | 0.9966 at (1.5 ns, 0.002625 pF) | 1.0206 at (0.01 ns, 0.07234 pF) | 4 | 2.61 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 0 | 169 | 0.9942 at (0.6507 ns, 0.0005 pF) | 1.0532 at (0.1859 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 0 | 169 | 0.9840 at (0.988 ns, 0.0005 pF) | 1.0175 at (0.05313 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0526 at (0.035 ns, 0.0005 pF) | 1.1157 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 169 | 0 | 165 | 0.9966 at (1.5 ns, 0.002625 pF) | 1.0206 at (0.01 ns, 0.07234 pF) | 4 | 2.61 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9943 at (0.6507 ns, 0.0005 pF) | 1.0532 at (0.1859 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 169 | 0 | 169 | 0.9840 at (0.988 ns, 0.0005 pF) | 1.0175 at (0.05313 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0526 at (0.035 ns, 0.0005 pF) | 1.1157 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 169 | 0 | 165 | 0.9966 at (1.5 ns, 0.002625 pF) | 1.0206 at (0.01 ns, 0.07234 pF) | 4 | 2.61 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9943 at (0.6507 ns, 0.0005 pF) | 1.0532 at (0.1859 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 169 | 0 | 169 | 0.9840 at (0.988 ns, 0.0005 pF) | 1.0175 at (0.05313 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 169 | 0 | 169 | 1.0527 at (0.035 ns, 0.0005 pF) | 1.1156 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 169 | 0 | 165 | 0.9965 at (1.5 ns, 0.002625 pF) | 1.0206 at (0.01 ns, 0.07234 pF) | 4 | 2.63 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 169 | 0 | 169 | 0.9942 at (0.6507 ns, 0.0005 pF) | 1.0532 at (0.1859 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 169 | 0 | 169 | 0.9838 at (0.988 ns, 0.0005 pF) | 1.0175 at (0.1859 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 169 | 1.0530 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 166 | 1.0100 at (0.01 ns, 0.0005 pF) | 1.0776 at (1.5 ns, 0.001734 pF) | 3 | 10.9 at (1.5 ns, 0.001146 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 0 | 169 | 0.9916 at (0.4286 ns, 0.0005 pF) | 1.0535 at (0.4286 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 0 | 169 | 0.9851 at (0.08067 ns, 0.0005 pF) | 1.0176 at (0.02305 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0530 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 169 | 0 | 166 | 1.0105 at (0.01 ns, 0.0005 pF) | 1.0776 at (1.5 ns, 0.001734 pF) | 3 | 10.9 at (1.5 ns, 0.001146 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9919 at (0.4286 ns, 0.0005 pF) | 1.0535 at (0.4286 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 169 | 0 | 169 | 0.9851 at (0.08067 ns, 0.0005 pF) | 1.0176 at (0.02305 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0530 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 169 | 0 | 166 | 1.0105 at (0.01 ns, 0.0005 pF) | 1.0776 at (1.5 ns, 0.001734 pF) | 3 | 10.9 at (1.5 ns, 0.001146 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9919 at (0.4286 ns, 0.0005 pF) | 1.0535 at (0.4286 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 169 | 0 | 169 | 0.9851 at (0.08067 ns, 0.0005 pF) | 1.0176 at (0.02305 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 169 | 0 | 169 | 1.0530 at (0.035 ns, 0.0005 pF) | 1.1197 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 169 | 0 | 166 | 1.0100 at (0.01 ns, 0.0005 pF) | 1.0776 at (1.5 ns, 0.001734 pF) | 3 | 10.9 at (1.5 ns, 0.001146 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 169 | 0 | 169 | 0.9916 at (0.4286 ns, 0.0005 pF) | 1.0535 at (0.4286 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 169 | 0 | 169 | 0.9849 at (0.08067 ns, 0.0005 pF) | 1.0176 at (0.02305 ns, 0.07234 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 169 | 0 | 169 | 1.0459 at (0.1859 ns, 0.003042 pF) | 1.0726 at (1.5 ns, 0.003042 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 169 | 0 | 164 | 1.0066 at (0.01 ns, 0.0005 pF) | 1.0625 at (1.5 ns, 0.004778 pF) | 5 | 9.65 at (1.5 ns, 0.003042 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 169 | 0 | 169 | 1.0062 at (0.2823 ns, 0.001937 pF) | 1.0500 at (0.2823 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 169 | 0 | 169 | 0.9978 at (0.08067 ns, 0.0005 pF) | 1.0150 at (0.1859 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 169 | 0 | 169 | 1.0434 at (0.1225 ns, 0.001937 pF) | 1.0697 at (1.5 ns, 0.007504 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 169 | 0 | 164 | 1.0066 at (0.01 ns, 0.0005 pF) | 1.0625 at (1.5 ns, 0.004778 pF) | 5 | 9.65 at (1.5 ns, 0.003042 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 169 | 0 | 169 | 1.0062 at (0.2823 ns, 0.001937 pF) | 1.0500 at (0.2823 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 169 | 0 | 169 | 0.9906 at (0.08067 ns, 0.0005 pF) | 1.0143 at (0.1225 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 169 | 0 | 169 | 1.0459 at (0.1859 ns, 0.003042 pF) | 1.0726 at (1.5 ns, 0.003042 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 169 | 0 | 159 | 1.0120 at (0.01 ns, 0.0005 pF) | 1.0621 at (1.5 ns, 0.007504 pF) | 10 | 8.39 at (1.5 ns, 0.004778 pF) |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 169 | 0 | 169 | 1.0071 at (0.2823 ns, 0.001937 pF) | 1.0506 at (0.6507 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 169 | 0 | 169 | 0.9978 at (0.08067 ns, 0.0005 pF) | 1.0150 at (0.1859 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 169 | 0 | 169 | 1.0458 at (0.1859 ns, 0.003042 pF) | 1.0730 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 169 | 0 | 164 | 1.0066 at (0.01 ns, 0.0005 pF) | 1.0615 at (1.5 ns, 0.004778 pF) | 5 | 9.67 at (1.5 ns, 0.003042 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 169 | 0 | 169 | 1.0056 at (0.2823 ns, 0.001233 pF) | 1.0500 at (0.1859 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 169 | 0 | 169 | 0.9976 at (0.1225 ns, 0.003042 pF) | 1.0151 at (0.1859 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 169 | 0 | 169 | 1.0432 at (0.1225 ns, 0.001937 pF) | 1.0697 at (1.5 ns, 0.007504 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 169 | 0 | 164 | 1.0066 at (0.01 ns, 0.0005 pF) | 1.0615 at (1.5 ns, 0.004778 pF) | 5 | 9.67 at (1.5 ns, 0.003042 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 169 | 0 | 169 | 1.0056 at (0.2823 ns, 0.001233 pF) | 1.0500 at (0.1859 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 169 | 0 | 169 | 0.9907 at (0.1225 ns, 0.0005 pF) | 1.0144 at (0.1225 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 169 | 0 | 169 | 1.0458 at (0.1859 ns, 0.003042 pF) | 1.0730 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 169 | 0 | 159 | 1.0123 at (0.01 ns, 0.0005 pF) | 1.0619 at (1.5 ns, 0.007504 pF) | 10 | 8.35 at (1.5 ns, 0.004778 pF) |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 169 | 0 | 169 | 1.0079 at (0.2823 ns, 0.003042 pF) | 1.0506 at (0.08067 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 169 | 0 | 169 | 0.9976 at (0.1225 ns, 0.003042 pF) | 1.0151 at (0.1859 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 169 | 0 | 169 | 1.0443 at (0.08067 ns, 0.0005 pF) | 1.0940 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 169 | 0 | 169 | 1.0209 at (0.01 ns, 0.1126 pF) | 1.0717 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 169 | 0 | 158 | 1.0318 at (0.6507 ns, 0.0005 pF) | 1.0507 at (0.01518 ns, 0.1126 pF) | 11 | 5.53 at (1.5 ns, 0.007504 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 169 | 0 | 144 | 0.9941 at (0.2823 ns, 0.0005 pF) | 1.0143 at (0.01 ns, 0.1126 pF) | 25 | 1.57 at (1.5 ns, 0.01851 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 169 | 0 | 169 | 1.0512 at (0.02305 ns, 0.0005 pF) | 1.1101 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 169 | 0 | 164 | 0.9907 at (1.5 ns, 0.004778 pF) | 1.0168 at (0.01518 ns, 0.1126 pF) | 5 | 3.55 at (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 169 | 0 | 169 | 1.0018 at (0.4286 ns, 0.0005 pF) | 1.0507 at (0.035 ns, 0.1126 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 169 | 0 | 169 | 0.9854 at (1.5 ns, 0.0005 pF) | 1.0143 at (0.01 ns, 0.1126 pF) | 0 | no point below the floor |

## Aged faster than fresh

From `build/aged/ci__tt_100C_1v80/compare.json`: points of the delay and transition tables where the aged value is below the fresh one by more than the zero-shift twin's noise (the largest |twin - fresh| over that table's candidate points, those where aged is below fresh: the twin runs there alone). 920 such points in 34 of 104 tables. These are findings of the design review table, row A2, not accuracy misses: the points stay in the EOL library, and `faster.txt` puts one row per table on the pending list (`signoff/pending`).

| cell | arc | table | points compared | faster points | of them below the floor | worst fresh - aged (ps) | twin noise (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 169 | 4 | 0 | 0.312 at (0.08067 ns, 0.0008194 pF), fresh 33.60, aged 33.29 | 0.0001 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 169 | 11 | 1 | 0.377 at (1.5 ns, 0.0005 pF), fresh 148.36, aged 147.98 | 0.0001 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 169 | 8 | 8 | 3.07 at (1.5 ns, 0.0005 pF), fresh -37.28, aged -40.35 | 3.47e-15 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 169 | 10 | 0 | 0.468 at (0.05313 ns, 0.001798 pF), fresh 20.64, aged 20.17 | 6.94e-15 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 169 | 31 | 8 | 1.45 at (1.5 ns, 0.0005 pF), fresh 127.42, aged 125.97 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 6 | 4 | 2.61 at (1.5 ns, 0.0005 pF), fresh 109.83, aged 107.21 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 5 | 0 | 0.777 at (0.6507 ns, 0.0005 pF), fresh 133.57, aged 132.79 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 64 | 0 | 2.71 at (1.5 ns, 0.0005 pF), fresh 171.60, aged 168.89 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | cell_fall | 169 | 6 | 4 | 2.61 at (1.5 ns, 0.0005 pF), fresh 109.83, aged 107.21 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise_transition | 169 | 5 | 0 | 0.766 at (0.6507 ns, 0.0005 pF), fresh 133.48, aged 132.72 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall_transition | 169 | 64 | 0 | 2.71 at (1.5 ns, 0.0005 pF), fresh 171.60, aged 168.89 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | cell_fall | 169 | 6 | 4 | 2.61 at (1.5 ns, 0.0005 pF), fresh 109.83, aged 107.21 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise_transition | 169 | 5 | 0 | 0.766 at (0.6507 ns, 0.0005 pF), fresh 133.48, aged 132.72 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall_transition | 169 | 64 | 0 | 2.71 at (1.5 ns, 0.0005 pF), fresh 171.60, aged 168.89 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | cell_fall | 169 | 6 | 4 | 2.63 at (1.5 ns, 0.0005 pF), fresh 109.79, aged 107.16 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise_transition | 169 | 5 | 0 | 0.777 at (0.6507 ns, 0.0005 pF), fresh 133.57, aged 132.79 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall_transition | 169 | 64 | 0 | 2.71 at (1.5 ns, 0.0005 pF), fresh 171.21, aged 168.51 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 10 | 0 | 0.978 at (0.6507 ns, 0.0005 pF), fresh 123.02, aged 122.04 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 62 | 0 | 2.04 at (1.5 ns, 0.0005 pF), fresh 189.66, aged 187.62 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise_transition | 169 | 10 | 0 | 0.966 at (0.6507 ns, 0.0005 pF), fresh 122.83, aged 121.86 | 1.39e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall_transition | 169 | 62 | 0 | 2.04 at (1.5 ns, 0.0005 pF), fresh 189.66, aged 187.62 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise_transition | 169 | 10 | 0 | 0.966 at (0.6507 ns, 0.0005 pF), fresh 122.83, aged 121.86 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall_transition | 169 | 62 | 0 | 2.04 at (1.5 ns, 0.0005 pF), fresh 189.66, aged 187.62 | 0.0001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise_transition | 169 | 11 | 0 | 0.978 at (0.6507 ns, 0.0005 pF), fresh 123.02, aged 122.04 | 2.78e-14 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall_transition | 169 | 62 | 0 | 2.06 at (1.5 ns, 0.0005 pF), fresh 189.25, aged 187.19 | 0.001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall_transition | 169 | 9 | 0 | 0.134 at (0.1225 ns, 0.003042 pF), fresh 63.90, aged 63.77 | 0.0001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall_transition | 169 | 62 | 0 | 1.44 at (1.5 ns, 0.0005 pF), fresh 193.60, aged 192.16 | 0.0001 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall_transition | 169 | 9 | 0 | 0.134 at (0.1225 ns, 0.003042 pF), fresh 63.90, aged 63.77 | 0.0001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall_transition | 169 | 9 | 0 | 0.153 at (0.1225 ns, 0.003042 pF), fresh 62.75, aged 62.59 | 0.0002 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall_transition | 169 | 65 | 0 | 1.42 at (1.5 ns, 0.0005 pF), fresh 194.74, aged 193.32 | 0.0001 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall_transition | 169 | 9 | 0 | 0.153 at (0.1225 ns, 0.003042 pF), fresh 62.75, aged 62.59 | 0.0002 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | cell_fall | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall_transition | 169 | 19 | 6 | 0.3 at (0.4286 ns, 0.0005 pF), fresh 41.42, aged 41.12 | 0.0002 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_rise | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | cell_fall | 169 | 11 | 5 | 3.55 at (1.5 ns, 0.0005 pF), fresh 109.52, aged 105.97 | 1.39e-14 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise_transition | 169 | 0 | 0 | no point faster | no twin point |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall_transition | 169 | 74 | 0 | 2.56 at (1.5 ns, 0.0005 pF), fresh 174.96, aged 172.40 | 0.001 |

## Aged / fresh, every point above the floor

One panel per table; cells stacked, with their point counts in the legend.

![aged / fresh per point](eol_ci_tt_100C_1v80_ratios.png)

## EOL characterisation

| command | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|
| `bondbreak age --profile profiles/ci.toml --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2` | 60 | 60 | 165.9 |
