# Fresh library ff_n40C_1v95: make left-out-corners of 2026-12-20 at commit 6d2d433; sign-off verdict FAIL

| run | corner | sign-off report | verdict |
|---|---|---|---|
| make left-out-corners of 2026-12-20 at commit 6d2d433 | ff_n40C_1v95 | `build/signoff/corners_fresh/report.json` | **FAIL** |

## Tables against ngspice

Signoff's arcs check (208 table items at ff_n40C_1v95) compares the Liberty table with a direct ngspice run at a grid point and at a point between grid points. Error is |table - ngspice|; bound is 5 % of the ngspice value or 2 ps, whichever is larger. Per table, the item with the largest error as a share of the bound:

| table | items | cell | arc | point | table (ps) | ngspice (ps) | error (ps) | error (%) | bound (ps) | error / bound | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 52 (0 not pass) | sky130_fd_sc_hd__a2bb2oi_1 | B2-Y@A1_N&!A2_N&B1 | between points | 257.33 | 258.85 | 1.53 | 0.59 | 12.94 | 0.118 | pass |
| cell_fall | 52 (0 not pass) | sky130_fd_sc_hd__a2bb2oi_1 | B1-Y@A1_N&A2_N&B2 | between points | 20.34 | 21.35 | 1.01 | 4.73 | 2.00 | 0.505 | pass |
| rise_transition | 52 (0 not pass) | sky130_fd_sc_hd__a2bb2oi_1 | B2-Y | between points | 225.15 | 227.13 | 1.97 | 0.87 | 11.36 | 0.174 | pass |
| fall_transition | 52 (0 not pass) | sky130_fd_sc_hd__a2bb2oi_1 | B2-Y@A1_N&A2_N&B1 | between points | 76.67 | 77.35 | 0.67 | 0.87 | 3.87 | 0.174 | pass |

Per cell and table, the item with the largest error as a share of the bound:

| cell | table | arc | point | error (ps) | error (%) | error / bound | status |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | cell_rise | B2-Y@A1_N&!A2_N&B1 | between points | 1.53 | 0.59 | 0.118 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | cell_fall | B1-Y@A1_N&A2_N&B2 | between points | 1.01 | 4.73 | 0.505 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | rise_transition | B2-Y | between points | 1.97 | 0.87 | 0.174 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | fall_transition | B2-Y@A1_N&A2_N&B1 | between points | 0.67 | 0.87 | 0.174 | pass |
| sky130_fd_sc_hd__inv_1 | cell_rise | A-Y | on the grid | 0.81 | 0.22 | 0.044 | pass |
| sky130_fd_sc_hd__inv_1 | cell_fall | A-Y | between points | 0.06 | 0.06 | 0.011 | pass |
| sky130_fd_sc_hd__inv_1 | rise_transition | A-Y | on the grid | 0.78 | 0.16 | 0.032 | pass |
| sky130_fd_sc_hd__inv_1 | fall_transition | A-Y | between points | 0.15 | 0.12 | 0.024 | pass |
| sky130_fd_sc_hd__inv_8 | cell_rise | A-Y | on the grid | 0.17 | 0.13 | 0.026 | pass |
| sky130_fd_sc_hd__inv_8 | cell_fall | A-Y | between points | 0.09 | 0.97 | 0.047 | pass |
| sky130_fd_sc_hd__inv_8 | rise_transition | A-Y | between points | 0.23 | 0.24 | 0.047 | pass |
| sky130_fd_sc_hd__inv_8 | fall_transition | A-Y | on the grid | 0.54 | 0.34 | 0.069 | pass |
| sky130_fd_sc_hd__mux2i_2 | cell_rise | A0-Y | between points | 0.88 | 0.49 | 0.098 | pass |
| sky130_fd_sc_hd__mux2i_2 | cell_fall | A1-Y | between points | 0.97 | 30.35 | 0.485 | pass |
| sky130_fd_sc_hd__mux2i_2 | rise_transition | A1-Y@A0&S | between points | 0.66 | 0.61 | 0.122 | pass |
| sky130_fd_sc_hd__mux2i_2 | fall_transition | A0-Y@!A1&!S | between points | 0.43 | 0.77 | 0.154 | pass |

## Kit reference

The own tables are characterised on the kit layouts extracted by `signoff extract` (C only). Median of |own_ps - kit_ps| / |kit_ps| over the kit's table entries: signoff gives 14.974 % (kit_median_error_ff_n40C_1v95_extracted_pct; the specification's bound for extracted netlists is 10 %); signoff's item ff_n40C_1v95/extracted is fail: "14.974 % (at most 10), the median of 18144 entries; sky130_fd_sc_hd__inv_1 is furthest, at 23.8%".

The medians below, per cell and Liberty table, are computed here from `build/signoff/corners_fresh/models/reference.ff_n40C_1v95.csv` (18144 rows); the last row is over all cells. The overall figure above is signoff's.

| cell | entries | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | all four (%) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | 10816 | 21.696 | 21.359 | 24.041 | 14.284 | 19.867 |
| sky130_fd_sc_hd__inv_1 | 840 | 30.247 | 11.667 | 37.307 | 1.645 | 23.809 |
| sky130_fd_sc_hd__inv_8 | 1080 | 5.221 | 31.864 | 8.735 | 2.733 | 8.344 |
| sky130_fd_sc_hd__mux2i_2 | 5408 | 6.732 | 9.973 | 10.059 | 9.408 | 9.390 |
| all cells | 18144 | 14.812 | 19.626 | 15.029 | 10.412 | 14.974 |

## Cells

Grid is index_1 (slew) x index_2 (load) points; index_1 is the slew axis in ns after the probe, as the Liberty tables hold it; refinements is the number of rounds in which the between-point probe split slew intervals (each round adds one index_1 row per interval split, and one index_2 column per load interval of a cell that still missed in a slew interval an earlier round made); probe worst is the largest probe error as a share of the bound, with its table and error; pin capacitance is rise / fall of the arc's related pin.

| cell | arc | grid | index_1 (ns) | refinements | probe worst / bound | pin capacitance (fF) | cell error |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | 15 x 14 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.217, 1.351, 1.5 | 2 | 0.778 (cell_fall, 1.56 ps) | A: 2.463 / 2.459 | none |
| sky130_fd_sc_hd__inv_8 | A->Y | 18 x 15 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.5281, 0.6507, 0.8018, 0.988, 1.097, 1.217, 1.351, 1.5 | 2 | 0.637 (cell_fall, 4.06 ps) | A: 19.477 / 19.449 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.286 (cell_rise, 1.12 ps) | A1_N: 2.430 / 2.425 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.395 (cell_rise, 1.11 ps) | A2_N: 2.610 / 2.605 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.673 (cell_fall, 1.35 ps) | B1: 2.421 / 2.394 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.656 (cell_fall, 1.31 ps) | B2: 2.650 / 2.646 | none |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.677 (cell_fall, 1.35 ps) | A0: 4.904 / 4.891 | none |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.678 (cell_fall, 1.36 ps) | A1: 4.813 / 4.803 | none |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.201 (cell_rise, 1.12 ps) | S: 7.065 / 7.001 | none |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.672 (cell_fall, 1.34 ps) | S: 7.065 / 7.001 | none |

## Slowest side state

Each table point is the slowest of the sessions (side state and input edge) that give its output edge. Per arc and table: the session slowest at the most grid points, at how many of them, and how many sessions were slowest somewhere (from the summary).

| cell | arc | sense | table | slowest session | grid points | sessions slowest somewhere |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | cell_rise | A fall | 210 of 210 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | rise_transition | A fall | 210 of 210 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | cell_fall | A rise | 210 of 210 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | fall_transition | A rise | 210 of 210 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | cell_rise | A fall | 270 of 270 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | rise_transition | A fall | 270 of 270 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | cell_fall | A rise | 270 of 270 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | fall_transition | A rise | 270 of 270 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | cell_rise | A2_N=0 B1=0 B2=1, A1_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | rise_transition | A2_N=0 B1=0 B2=1, A1_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | cell_fall | A2_N=0 B1=0 B2=1, A1_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | fall_transition | A2_N=0 B1=0 B2=1, A1_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | cell_rise | A1_N=0 B1=0 B2=1, A2_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | rise_transition | A1_N=0 B1=0 B2=1, A2_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | cell_fall | A1_N=0 B1=0 B2=1, A2_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | fall_transition | A1_N=0 B1=0 B2=1, A2_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | cell_rise | A1_N=0 A2_N=1 B2=1, B1 fall | 164 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | rise_transition | A1_N=0 A2_N=1 B2=1, B1 fall | 154 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | cell_fall | A1_N=1 A2_N=1 B2=1, B1 rise | 90 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | fall_transition | A1_N=0 A2_N=1 B2=1, B1 rise | 147 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | cell_rise | A1_N=0 A2_N=1 B1=1, B2 fall | 160 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | rise_transition | A1_N=0 A2_N=1 B1=1, B2 fall | 150 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | cell_fall | A1_N=0 A2_N=1 B1=1, B2 rise | 91 of 169 | 3 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | fall_transition | A1_N=0 A2_N=1 B1=1, B2 rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | negative_unate | cell_rise | A1=1 S=0, A0 fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | negative_unate | rise_transition | A1=0 S=0, A0 fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | negative_unate | cell_fall | A1=0 S=0, A0 rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | negative_unate | fall_transition | A1=1 S=0, A0 rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | negative_unate | cell_rise | A0=1 S=1, A1 fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | negative_unate | rise_transition | A0=0 S=1, A1 fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | negative_unate | cell_fall | A0=0 S=1, A1 rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | negative_unate | fall_transition | A0=1 S=1, A1 rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | positive_unate | cell_rise | A0=1 A1=0, S rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | positive_unate | rise_transition | A0=1 A1=0, S rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | positive_unate | cell_fall | A0=1 A1=0, S fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | positive_unate | fall_transition | A0=1 A1=0, S fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | negative_unate | cell_rise | A0=0 A1=1, S fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | negative_unate | rise_transition | A0=0 A1=1, S fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | negative_unate | cell_fall | A0=0 A1=1, S rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | negative_unate | fall_transition | A0=0 A1=1, S rise | 169 of 169 | 1 |

## Characterisation run

| command | netlist | ngspice sessions | simulated (the rest from the cache) | wall time (s) |
|---|---|---|---|---|
| `bondbreak char --corner ff_n40C_1v95 --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2 --netlist build/corners/extracted/{cell}.spice` | `build/corners/extracted/{cell}.spice` | 68 | 48 | 353.7 |

## Own vs kit, per entry

(own_ps - kit_ps) / kit_ps in % for each row of `reference.ff_n40C_1v95.csv`, one panel per table; 2034 entries beyond ±60 % are drawn in the end bins (cell_rise: 722, cell_fall: 665, rise_transition: 597, fall_transition: 50).

![own vs kit table (%)](fresh_ff_n40C_1v95_errors.png)
