# EOL library ci__tt_025C_1v80: clean build of 2026-12-20: bondbreak char, age (--jobs 3) and derate on inv_1, inv_8, a2bb2oi_1, then signoff run on signoff/fresh.toml and signoff/aged.toml; sign-off verdict PASS

| run | profile | timing corner | EOL Liberty | fresh Liberty | sign-off report | verdict |
|---|---|---|---|---|---|---|
| clean build of 2026-12-20: bondbreak char, age (--jobs 3) and derate on inv_1, inv_8, a2bb2oi_1, then signoff run on signoff/fresh.toml and signoff/aged.toml | ci | tt_025C_1v80 | `build/lib/eol/ci__tt_025C_1v80.lib` | `build/lib/fresh/tt_025C_1v80.lib` | `build/signoff/aged/report.json` | **PASS** |

## Ledger

From `build/aged/ci__tt_025C_1v80/ledger.csv`: per transistor, the mission's AGE (HCD, NMOS) or t_eff (NBTI, PMOS), the threshold shift dVth, the shares of edges and of held states in the per-walk age or stress, and the edges that add to it. Devices of one cell with identical figures share a row.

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

## Aged / fresh per table

Over the points whose (index_1, index_2) pair both tables hold: aged / fresh where the fresh value is at least max(2 ps, 10 % of the input slew) (a ratio of a near-zero or negative delay says nothing: design review A3); below that floor, the number of points and the largest |aged - fresh|.

| cell | arc | table | points on both grids | aged points not on the fresh grid | above the floor | least aged / fresh | greatest aged / fresh | below the floor | largest \|aged - fresh\| below the floor (ps) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 169 | 0 | 169 | 1.0458 at (0.05313 ns, 0.0008171 pF) | 1.1024 at (0.6507 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 169 | 0 | 152 | 1.0315 at (0.01 ns, 0.0008171 pF) | 1.2170 at (0.4286 ns, 0.001335 pF) | 17 | 35.8 at (1.5 ns, 0.005826 pF) |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 169 | 0 | 169 | 0.9858 at (0.08067 ns, 0.0005 pF) | 1.0753 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 169 | 0 | 167 | 0.9928 at (0.035 ns, 0.0008171 pF) | 1.0346 at (0.2823 ns, 0.1813 pF) | 2 | 4.95 at (1.5 ns, 0.0008171 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 182 | 0 | 182 | 1.0425 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 182 | 0 | 145 | 1.0124 at (0.01 ns, 0.02275 pF) | 1.0938 at (0.2823 ns, 0.003373 pF) | 37 | 12.1 at (1.5 ns, 0.04299 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 182 | 0 | 177 | 0.9723 at (0.05313 ns, 0.0005 pF) | 1.0559 at (1.5 ns, 0.006373 pF) | 5 | 7.66 at (1.5 ns, 0.001785 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 182 | 0 | 167 | 0.9924 at (0.02305 ns, 0.001785 pF) | 1.0240 at (1.5 ns, 0.01204 pF) | 15 | 3.3 at (1.5 ns, 0.006373 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 169 | 1.0481 at (0.1225 ns, 0.0005 pF) | 1.0937 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 169 | 1.0411 at (0.01 ns, 0.06959 pF) | 1.1119 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 159 | 1.0436 at (0.6507 ns, 0.0005 pF) | 1.0633 at (0.1225 ns, 0.06959 pF) | 10 | 7.69 at (1.5 ns, 0.00391 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 0 | 143 | 1.0049 at (0.2823 ns, 0.0005 pF) | 1.0319 at (0.035 ns, 0.0089 pF) | 26 | 2.33 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 169 | 1.0511 at (0.08067 ns, 0.0005 pF) | 1.1030 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 169 | 1.0400 at (0.1859 ns, 0.06959 pF) | 1.0845 at (1.5 ns, 0.0007544 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 160 | 1.0419 at (0.6507 ns, 0.0005 pF) | 1.0633 at (0.4286 ns, 0.06959 pF) | 9 | 7.38 at (1.5 ns, 0.00391 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 0 | 145 | 0.9980 at (0.4286 ns, 0.0005 pF) | 1.0317 at (0.035 ns, 0.01343 pF) | 24 | 2.97 at (1.5 ns, 0.02026 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 169 | 1.0567 at (0.05313 ns, 0.0005 pF) | 1.1232 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 0 | 165 | 1.0051 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 4 | 4.08 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 0 | 169 | 0.9895 at (0.988 ns, 0.0005 pF) | 1.0633 at (0.1225 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 0 | 169 | 0.9826 at (0.4286 ns, 0.0005 pF) | 1.0191 at (0.1859 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 169 | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 165 | 1.0092 at (0.01 ns, 0.0005 pF) | 1.1319 at (1.5 ns, 0.002591 pF) | 4 | 19.5 at (1.5 ns, 0.001717 pF) |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 0 | 169 | 0.9856 at (0.988 ns, 0.0005 pF) | 1.0636 at (0.2823 ns, 0.06959 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 0 | 169 | 0.9827 at (0.08067 ns, 0.0005 pF) | 1.0191 at (0.1859 ns, 0.06959 pF) | 0 | no point below the floor |

## Aged faster than fresh

From `build/aged/ci__tt_025C_1v80/compare.json`: points of the delay and transition tables where the aged value is below the fresh one by more than the zero-shift twin's noise (the largest |twin - fresh| over that table). 235 such points in 10 of 24 tables. These are findings of design review A2 ("The project's review table", section "Design review of the architecture"), not accuracy misses: the points stay in the EOL library, and `faster.txt` puts one row per table on the pending list (`signoff/pending`).

| cell | arc | table | points compared | faster points | of them below the floor | worst fresh - aged (ps) | twin noise (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 169 | 0 | 0 | no point faster | 0.0001 |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 169 | 0 | 0 | no point faster | 0.001 |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 169 | 7 | 0 | 0.419 at (0.08067 ns, 0.0005 pF), fresh 29.59, aged 29.17 | 0.001 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 169 | 20 | 0 | 0.0944 at (0.035 ns, 0.0008171 pF), fresh 13.10, aged 13.01 | 0.0001 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 182 | 0 | 0 | no point faster | 0.015 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 182 | 0 | 0 | no point faster | 0.0027 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 182 | 12 | 0 | 0.497 at (0.05313 ns, 0.0005 pF), fresh 17.92, aged 17.43 | 0.009 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 182 | 33 | 0 | 0.0572 at (0.02305 ns, 0.001785 pF), fresh 7.52, aged 7.46 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_rise | 169 | 0 | 0 | no point faster | 0.02 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | cell_fall | 169 | 0 | 0 | no point faster | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise_transition | 169 | 0 | 0 | no point faster | 0.01 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall_transition | 169 | 7 | 7 | 0.34 at (0.988 ns, 0.0007544 pF), fresh 54.50, aged 54.16 | 0.0016 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_rise | 169 | 0 | 0 | no point faster | 0.004 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | cell_fall | 169 | 0 | 0 | no point faster | 0.004 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise_transition | 169 | 0 | 0 | no point faster | 0.0018 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall_transition | 169 | 2 | 0 | 0.087 at (0.4286 ns, 0.0005 pF), fresh 44.54, aged 44.46 | 0.0035 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_rise | 169 | 0 | 0 | no point faster | 0.0022 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | cell_fall | 169 | 0 | 0 | no point faster | 0.004 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise_transition | 169 | 11 | 0 | 2.07 at (1.5 ns, 0.0005 pF), fresh 204.93, aged 202.87 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall_transition | 169 | 68 | 0 | 1.65 at (0.988 ns, 0.0005 pF), fresh 117.42, aged 115.77 | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_rise | 169 | 0 | 0 | no point faster | 0.002 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | cell_fall | 169 | 0 | 0 | no point faster | 0.001 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise_transition | 169 | 12 | 0 | 2.26 at (1.5 ns, 0.0005 pF), fresh 193.30, aged 191.04 | 0.0012 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall_transition | 169 | 63 | 0 | 0.936 at (0.4286 ns, 0.0005 pF), fresh 80.19, aged 79.25 | 0.001 |

## Aged / fresh, every point above the floor

One panel per table; cells stacked, with their point counts in the legend.

![aged / fresh per point](eol_ci_tt_025C_1v80_ratios.png)

## EOL characterisation

| command | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|
| `bondbreak age --profile profiles/ci.toml --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1` | 42 | 42 | 494.3 |
