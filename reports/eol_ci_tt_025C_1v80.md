# EOL library ci__tt_025C_1v80: rm -rf build, then make liberty JOBS=8 (259 s wall on 8 cores), signoff run -j 8 signoff/fresh.toml and signoff run -j 8 signoff/aged.toml, on 2026-12-19; sign-off verdict PASS

| run | profile | timing corner | EOL Liberty | fresh Liberty | sign-off report | verdict |
|---|---|---|---|---|---|---|
| rm -rf build, then make liberty JOBS=8 (259 s wall on 8 cores), signoff run -j 8 signoff/fresh.toml and signoff run -j 8 signoff/aged.toml, on 2026-12-19 | ci | tt_025C_1v80 | `build/lib/eol/ci__tt_025C_1v80.lib` | `build/lib/fresh/tt_025C_1v80.lib` | `build/signoff/aged/report.json` | **PASS** |

## Ledger

From `build/aged/ci__tt_025C_1v80/ledger.csv`: per transistor, the mission's AGE (HCD, NMOS) or t_eff (NBTI, PMOS), the threshold shift dVth, the shares of edges and of held states in the per-walk age or stress, and the edges that add to it. Devices of one cell with identical figures share a row.

| cell | devices | model | mechanism | mission | dVth (mV) | edge share (%) | hold share (%) | events |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | X0 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 2.589e+05 V^2 s | 31.42 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__inv_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 0.60 | 99.40 | 2 |
| sky130_fd_sc_hd__inv_8 | 8: X0, X1, X4, X5, X7, X9, X10, X14 | sky130_fd_pr__pfet_01v8_hvt | NBTI | t_eff = 3.029e+08 s | 41.35 | 0.60 | 99.40 | 2 |
| sky130_fd_sc_hd__inv_8 | 6: X2, X3, X8, X11, X12, X13 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 4.894e+04 V^2 s | 13.70 | 100.00 | 0.00 | 1 |
| sky130_fd_sc_hd__inv_8 | 2: X6, X15 | sky130_fd_pr__nfet_01v8 | HCD | AGE = 4.895e+04 V^2 s | 13.70 | 100.00 | 0.00 | 1 |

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

## Aged faster than fresh

From `build/aged/ci__tt_025C_1v80/compare.json`: points of the delay and transition tables where the aged value is below the fresh one by more than the zero-shift twin's noise (the largest |twin - fresh| over that table). 72 such points in 4 of 8 tables. These are findings of design review A2 ("The project's review table", section "Design review of the architecture"), not accuracy misses: the points stay in the EOL library, and `faster.txt` puts one row per table on the pending list (`signoff/pending`).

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

## Aged / fresh, every point above the floor

One panel per table; cells stacked, with their point counts in the legend.

![aged / fresh per point](eol_ci_tt_025C_1v80_ratios.png)

## EOL characterisation

| command | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|
| `bondbreak age --profile profiles/ci.toml --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8` | 6 | 6 | 53.2 |
