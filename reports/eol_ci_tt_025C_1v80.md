# EOL library ci__tt_025C_1v80: rm -rf build, then make liberty JOBS=6 (272 s wall on 6 cores), signoff run signoff/fresh.toml and signoff/aged.toml, on 2026-12-19; sign-off verdict PASS

| run | profile | timing corner | EOL Liberty | fresh Liberty | sign-off report | verdict |
|---|---|---|---|---|---|---|
| rm -rf build, then make liberty JOBS=6 (272 s wall on 6 cores), signoff run signoff/fresh.toml and signoff/aged.toml, on 2026-12-19 | ci | tt_025C_1v80 | `build/lib/eol/ci__tt_025C_1v80.lib` | `build/lib/fresh/tt_025C_1v80.lib` | `build/signoff/aged/report.json` | **PASS** |

## Ledger

From `build/aged/ci__tt_025C_1v80/ledger.csv`: per transistor, the mission's AGE (HCD, NMOS) or t_eff (NBTI, PMOS), the threshold shift dVth, the shares of edges and of held states in the per-walk age or stress, and the edges that add to it. Devices of one cell with identical figures share a row.

| cell | devices | model | mechanism | mission | dVth (mV) | edge share (%) | hold share (%) | events |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | X0 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 2.353e+05 V^2 s | 29.96 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__inv_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 0.60 | 99.40 | 2 |
| sky130_fd_sc_hd__inv_8 | 8: X0, X2, X3, X10, X11, X12, X13, X14 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 3.672e+04 V^2 s | 11.87 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__inv_8 | 8: X1, X4, X5, X6, X7, X8, X9, X15 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 0.60 | 99.40 | 2 |

## Aged / fresh per table

Over the points whose (index_1, index_2) pair both tables hold: aged / fresh where the fresh value is at least max(2 ps, 10 % of the input slew) (a ratio of a near-zero or negative delay says nothing: design review A3); below that floor, the number of points and the largest |aged - fresh|.

| cell | arc | table | points on both grids | aged points not on the fresh grid | above the floor | least aged / fresh | greatest aged / fresh | below the floor | largest \|aged - fresh\| below the floor (ps) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 169 | 0 | 169 | 1.0450 at (0.035 ns, 0.0008171 pF) | 1.1055 at (0.4286 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 169 | 0 | 149 | 1.0287 at (0.01 ns, 0.0005 pF) | 1.2134 at (0.6507 ns, 0.003565 pF) | 20 | 33 at (1.5 ns, 0.005826 pF) |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 169 | 0 | 167 | 0.9751 at (0.05313 ns, 0.0005 pF) | 1.0743 at (1.5 ns, 0.001335 pF) | 2 | 10.8 at (1.5 ns, 0.0008171 pF) |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 169 | 0 | 163 | 0.9899 at (0.02305 ns, 0.0008171 pF) | 1.0329 at (0.1859 ns, 0.1109 pF) | 6 | 4.64 at (1.5 ns, 0.001335 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 182 | 0 | 182 | 1.0401 at (0.02305 ns, 0.0005 pF) | 1.1240 at (0.6507 ns, 0.0005 pF) | 0 | no point below the floor |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 182 | 0 | 138 | 1.0102 at (0.01 ns, 0.02275 pF) | 1.0736 at (0.988 ns, 0.04299 pF) | 44 | 9.32 at (1.5 ns, 0.04299 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 182 | 0 | 169 | 0.9582 at (0.035 ns, 0.0005 pF) | 1.0592 at (0.01 ns, 0.0005 pF) | 13 | 7.71 at (1.5 ns, 0.006373 pF) |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 182 | 0 | 159 | 0.9935 at (0.01518 ns, 0.001785 pF) | 1.0229 at (1.217 ns, 0.01204 pF) | 23 | 3.42 at (1.5 ns, 0.01204 pF) |

## Aged faster than fresh

From `build/aged/ci__tt_025C_1v80/compare.json`: points of the delay and transition tables where the aged value is below the fresh one by more than the zero-shift twin's noise (the largest |twin - fresh| over that table). 79 such points in 5 of 8 tables. These are findings of design review A2 ("The project's review table", section "Design review of the architecture"), not accuracy misses: the points stay in the EOL library, and `faster.txt` puts one row per table on the pending list (`signoff/pending`).

| cell | arc | table | points compared | faster points | of them below the floor | worst fresh - aged (ps) | twin noise (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 169 | 0 | 0 | no point faster | 0.001 |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 169 | 0 | 0 | no point faster | 0.0001 |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 169 | 7 | 0 | 0.446 at (0.05313 ns, 0.0005 pF), fresh 17.92, aged 17.47 | 0.001 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 169 | 22 | 0 | 0.081 at (0.02305 ns, 0.0008171 pF), fresh 7.99, aged 7.91 | 0.001 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_rise | 182 | 0 | 0 | no point faster | 0.002 |
| sky130_fd_sc_hd__inv_8 | A->Y | cell_fall | 182 | 9 | 9 | 3.35 at (1.5 ns, 0.0005 pF), fresh -90.15, aged -93.50 | 0.0015 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise_transition | 182 | 15 | 0 | 0.458 at (0.035 ns, 0.0005 pF), fresh 10.97, aged 10.51 | 0.003 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall_transition | 182 | 26 | 0 | 0.0353 at (0.02305 ns, 0.006373 pF), fresh 7.94, aged 7.90 | 0.002 |

## Aged / fresh, every point above the floor

One panel per table; cells stacked, with their point counts in the legend.

![aged / fresh per point](eol_ci_tt_025C_1v80_ratios.png)

## EOL characterisation

| command | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|
| `bondbreak age --profile profiles/ci.toml --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8` | 6 | 6 | 68.3 |
