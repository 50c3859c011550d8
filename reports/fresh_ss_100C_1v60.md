# Fresh library ss_100C_1v60: make left-out-corners of 2026-12-20 at commit 6d2d433; sign-off verdict FAIL

| run | corner | sign-off report | verdict |
|---|---|---|---|
| make left-out-corners of 2026-12-20 at commit 6d2d433 | ss_100C_1v60 | `build/signoff/corners_fresh/report.json` | **FAIL** |

## Tables against ngspice

Signoff's arcs check (208 table items at ss_100C_1v60) compares the Liberty table with a direct ngspice run at a grid point and at a point between grid points. Error is |table - ngspice|; bound is 5 % of the ngspice value or 2 ps, whichever is larger. Per table, the item with the largest error as a share of the bound:

| table | items | cell | arc | point | table (ps) | ngspice (ps) | error (ps) | error (%) | bound (ps) | error / bound | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 52 (0 not pass) | sky130_fd_sc_hd__a2bb2oi_1 | A2_N-Y@!A1_N&!B1&B2 | between points | 465.30 | 471.68 | 6.39 | 1.35 | 23.58 | 0.271 | pass |
| cell_fall | 52 (0 not pass) | sky130_fd_sc_hd__a2bb2oi_1 | B2-Y | between points | 335.63 | 341.35 | 5.72 | 1.68 | 17.07 | 0.335 | pass |
| rise_transition | 52 (0 not pass) | sky130_fd_sc_hd__mux2i_2 | A0-Y@!A1&!S | between points | 842.26 | 853.63 | 11.37 | 1.33 | 42.68 | 0.266 | pass |
| fall_transition | 52 (0 not pass) | sky130_fd_sc_hd__mux2i_2 | A1-Y@!A0&S | between points | 369.84 | 374.80 | 4.96 | 1.32 | 18.74 | 0.265 | pass |

Per cell and table, the item with the largest error as a share of the bound:

| cell | table | arc | point | error (ps) | error (%) | error / bound | status |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | cell_rise | A2_N-Y@!A1_N&!B1&B2 | between points | 6.39 | 1.35 | 0.271 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | cell_fall | B2-Y | between points | 5.72 | 1.68 | 0.335 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | rise_transition | B2-Y | between points | 5.71 | 1.14 | 0.227 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | fall_transition | B2-Y | between points | 4.64 | 1.08 | 0.215 | pass |
| sky130_fd_sc_hd__inv_1 | cell_rise | A-Y | between points | 11.63 | 0.31 | 0.062 | pass |
| sky130_fd_sc_hd__inv_1 | cell_fall | A-Y | between points | 0.30 | 0.15 | 0.031 | pass |
| sky130_fd_sc_hd__inv_1 | rise_transition | A-Y | between points | 33.89 | 0.73 | 0.145 | pass |
| sky130_fd_sc_hd__inv_1 | fall_transition | A-Y | on the grid | 1.15 | 0.68 | 0.136 | pass |
| sky130_fd_sc_hd__inv_8 | cell_rise | A-Y | between points | 0.64 | 0.72 | 0.143 | pass |
| sky130_fd_sc_hd__inv_8 | cell_fall | A-Y | between points | 0.58 | 0.95 | 0.189 | pass |
| sky130_fd_sc_hd__inv_8 | rise_transition | A-Y | between points | 0.43 | 1.03 | 0.206 | pass |
| sky130_fd_sc_hd__inv_8 | fall_transition | A-Y | between points | 0.37 | 0.97 | 0.187 | pass |
| sky130_fd_sc_hd__mux2i_2 | cell_rise | A0-Y@!A1&!S | between points | 16.41 | 1.28 | 0.257 | pass |
| sky130_fd_sc_hd__mux2i_2 | cell_fall | A1-Y@!A0&S | between points | 5.44 | 1.34 | 0.268 | pass |
| sky130_fd_sc_hd__mux2i_2 | rise_transition | A0-Y@!A1&!S | between points | 11.37 | 1.33 | 0.266 | pass |
| sky130_fd_sc_hd__mux2i_2 | fall_transition | A1-Y@!A0&S | between points | 4.96 | 1.32 | 0.265 | pass |

## Kit reference

The own tables are characterised on the kit layouts extracted by `signoff extract` (C only). Median of |own_ps - kit_ps| / |kit_ps| over the kit's table entries: signoff gives 14.600 % (kit_median_error_ss_100C_1v60_extracted_pct; the specification's bound for extracted netlists is 10 %); signoff's item ss_100C_1v60/extracted is fail: "14.6 % (at most 10), the median of 17912 entries; sky130_fd_sc_hd__mux2i_2 is furthest, at 22.2%".

The medians below, per cell and Liberty table, are computed here from `build/signoff/corners_fresh/models/reference.ss_100C_1v60.csv` (17912 rows); the last row is over all cells. The overall figure above is signoff's.

| cell | entries | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | all four (%) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | 10816 | 9.107 | 14.359 | 8.440 | 13.572 | 9.420 |
| sky130_fd_sc_hd__inv_1 | 728 | 18.817 | 21.097 | 15.754 | 18.271 | 18.771 |
| sky130_fd_sc_hd__inv_8 | 960 | 10.714 | 21.278 | 11.853 | 6.772 | 15.561 |
| sky130_fd_sc_hd__mux2i_2 | 5408 | 21.155 | 25.526 | 21.242 | 22.616 | 22.238 |
| all cells | 17912 | 12.324 | 17.850 | 8.897 | 15.397 | 14.600 |

## Cells

Grid is index_1 (slew) x index_2 (load) points; index_1 is the slew axis in ns after the probe, as the Liberty tables hold it; refinements is the number of rounds in which the between-point probe split slew intervals (each round adds one index_1 row per interval split, and one index_2 column per load interval of a cell that still missed in a slew interval an earlier round made); probe worst is the largest probe error as a share of the bound, with its table and error; pin capacitance is rise / fall of the arc's related pin.

| cell | arc | grid | index_1 (ns) | refinements | probe worst / bound | pin capacitance (fF) | cell error |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | 14 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 3.859, 5 | 1 | 0.678 (cell_fall, 1.36 ps) | A: 2.372 / 2.368 | none |
| sky130_fd_sc_hd__inv_8 | A->Y | 16 x 15 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.299, 2.979, 3.859, 4.393, 5 | 2 | 0.590 (cell_fall, 5.59 ps) | A: 18.743 / 18.718 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | 13 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 5 | 0 | 0.277 (cell_rise, 7.25 ps) | A1_N: 2.337 / 2.301 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | 13 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 5 | 0 | 0.301 (cell_rise, 6.72 ps) | A2_N: 2.519 / 2.451 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | 13 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 5 | 0 | 0.348 (cell_fall, 13.83 ps) | B1: 2.332 / 2.280 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | 13 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 5 | 0 | 0.381 (cell_fall, 6.00 ps) | B2: 2.552 / 2.542 | none |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | 13 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 5 | 0 | 0.387 (cell_fall, 5.91 ps) | A0: 4.723 / 4.652 | none |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | 13 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 5 | 0 | 0.383 (cell_fall, 5.99 ps) | A1: 4.629 / 4.570 | none |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | 13 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 5 | 0 | 0.244 (cell_rise, 7.22 ps) | S: 6.802 / 6.680 | none |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | 13 x 13 | 0.01, 0.01678, 0.02817, 0.04729, 0.07937, 0.1332, 0.2236, 0.3753, 0.63, 1.057, 1.775, 2.979, 5 | 0 | 0.362 (cell_fall, 15.17 ps) | S: 6.802 / 6.680 | none |

## Slowest side state

Each table point is the slowest of the sessions (side state and input edge) that give its output edge. Per arc and table: the session slowest at the most grid points, at how many of them, and how many sessions were slowest somewhere (from the summary).

| cell | arc | sense | table | slowest session | grid points | sessions slowest somewhere |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | cell_rise | A fall | 182 of 182 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | rise_transition | A fall | 182 of 182 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | cell_fall | A rise | 182 of 182 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | fall_transition | A rise | 182 of 182 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | cell_rise | A fall | 240 of 240 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | rise_transition | A fall | 240 of 240 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | cell_fall | A rise | 240 of 240 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | fall_transition | A rise | 240 of 240 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | cell_rise | A2_N=0 B1=0 B2=1, A1_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | rise_transition | A2_N=0 B1=0 B2=1, A1_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | cell_fall | A2_N=0 B1=0 B2=1, A1_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | fall_transition | A2_N=0 B1=0 B2=1, A1_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | cell_rise | A1_N=0 B1=0 B2=1, A2_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | rise_transition | A1_N=0 B1=0 B2=1, A2_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | cell_fall | A1_N=0 B1=0 B2=1, A2_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | fall_transition | A1_N=0 B1=0 B2=1, A2_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | cell_rise | A1_N=0 A2_N=1 B2=1, B1 fall | 155 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | rise_transition | A1_N=0 A2_N=1 B2=1, B1 fall | 155 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | cell_fall | A1_N=0 A2_N=1 B2=1, B1 rise | 162 of 169 | 3 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | fall_transition | A1_N=0 A2_N=1 B2=1, B1 rise | 167 of 169 | 3 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | cell_rise | A1_N=0 A2_N=1 B1=1, B2 fall | 158 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | rise_transition | A1_N=0 A2_N=1 B1=1, B2 fall | 144 of 169 | 3 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | cell_fall | A1_N=0 A2_N=1 B1=1, B2 rise | 155 of 169 | 3 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | fall_transition | A1_N=0 A2_N=1 B1=1, B2 rise | 168 of 169 | 2 |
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
| `bondbreak char --corner ss_100C_1v60 --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2 --netlist build/corners/extracted/{cell}.spice` | `build/corners/extracted/{cell}.spice` | 66 | 46 | 443.7 |

## Own vs kit, per entry

(own_ps - kit_ps) / kit_ps in % for each row of `reference.ss_100C_1v60.csv`, one panel per table; 82 entries beyond ±60 % are drawn in the end bins (cell_rise: 16, cell_fall: 66).

![own vs kit table (%)](fresh_ss_100C_1v60_errors.png)
