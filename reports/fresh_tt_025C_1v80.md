# Fresh library tt_025C_1v80: rm -rf build, then make liberty JOBS=6 (272 s wall on 6 cores), signoff run signoff/fresh.toml and signoff/aged.toml, on 2026-12-19; sign-off verdict PASS

| run | corner | sign-off report | verdict |
|---|---|---|---|
| rm -rf build, then make liberty JOBS=6 (272 s wall on 6 cores), signoff run signoff/fresh.toml and signoff/aged.toml, on 2026-12-19 | tt_025C_1v80 | `build/signoff/fresh/report.json` | **PASS** |

## Tables against ngspice

Signoff's arcs check (16 table items at tt_025C_1v80) compares the Liberty table with a direct ngspice run at a grid point and at a point between grid points. Error is |table - ngspice|; bound is 5 % of the ngspice value or 2 ps, whichever is larger. Per table, the item with the largest error as a share of the bound:

| table | items | cell | arc | point | table (ps) | ngspice (ps) | error (ps) | error (%) | bound (ps) | error / bound | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 4 (0 not pass) | sky130_fd_sc_hd__inv_8 | A-Y | between points | 221.66 | 222.28 | 0.62 | 0.28 | 11.11 | 0.056 | pass |
| cell_fall | 4 (0 not pass) | sky130_fd_sc_hd__inv_8 | A-Y | between points | 504.75 | 512.49 | 7.75 | 1.51 | 25.62 | 0.302 | pass |
| rise_transition | 4 (0 not pass) | sky130_fd_sc_hd__inv_1 | A-Y | on the grid | 272.75 | 274.03 | 1.28 | 0.47 | 13.70 | 0.094 | pass |
| fall_transition | 4 (0 not pass) | sky130_fd_sc_hd__inv_8 | A-Y | between points | 411.16 | 418.11 | 6.96 | 1.66 | 20.91 | 0.333 | pass |

## Kit reference

Median of |own_ps - kit_ps| / |kit_ps| over the kit's table entries: signoff gives 11.771 % (kit_median_error_tt_025C_1v80_plain_pct; the specification's bound for plain netlists is 25 %); signoff's item tt_025C_1v80/plain is pass: "11.771 % (at most 25), the median of 1404 entries; sky130_fd_sc_hd__inv_1 is furthest, at 12%".

The medians per table below are computed here from `build/signoff/fresh/models/reference.tt_025C_1v80.csv` (1404 rows); the overall figure above is signoff's.

| table | entries | median (%) |
|---|---|---|
| cell_rise | 351 | 14.725 |
| cell_fall | 351 | 11.132 |
| rise_transition | 351 | 13.269 |
| fall_transition | 351 | 10.334 |
| all four, from the CSV | 1404 | 11.771 |

## Cells

Grid is index_1 (slew) x index_2 (load) points; refinements is the number of rounds in which the between-point probe split slew intervals (each round adds one index_1 row per interval split); probe worst is the largest probe error as a share of the bound, with its table and error; pin capacitance is rise / fall of the arc's related pin.

| cell | arc | grid | refinements | probe worst / bound | pin capacitance (fF) | cell error |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | 13 x 13 | 0 | 0.998 (cell_fall, 2.08 ps) | A: 2.056 / 2.054 | none |
| sky130_fd_sc_hd__inv_8 | A->Y | 14 x 13 | 1 | 0.914 (cell_fall, 1.87 ps) | A: 16.455 / 16.435 | none |

## Characterisation run

| command | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|
| `bondbreak char --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8` | 8 | 8 | 81.4 |

## Own vs kit, per entry

(own_ps - kit_ps) / kit_ps in % for each row of `reference.tt_025C_1v80.csv`, one panel per table; 18 entries beyond ±60 % are drawn in the end bins (cell_fall: 18).

![own vs kit table (%)](fresh_tt_025C_1v80_errors.png)
