# Fresh library tt_100C_1v80: make signoff and make paths of 2026-12-21 at commit cd7e3ea; sign-off verdict PASS

| run | corner | sign-off report | verdict |
|---|---|---|---|
| make signoff and make paths of 2026-12-21 at commit cd7e3ea | tt_100C_1v80 | `build/signoff/fresh/report.json` | **PASS** |

## Tables against ngspice

Signoff's arcs check (208 table items at tt_100C_1v80) compares the Liberty table with a direct ngspice run at a grid point and at a point between grid points. Error is |table - ngspice|; bound is 5 % of the ngspice value or 2 ps, whichever is larger. Per table, the item with the largest error as a share of the bound:

| table | items | cell | arc | point | table (ps) | ngspice (ps) | error (ps) | error (%) | bound (ps) | error / bound | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 52 (0 not pass) | sky130_fd_sc_hd__mux2i_2 | A1-Y | between points | 315.47 | 317.69 | 2.22 | 0.70 | 15.88 | 0.140 | pass |
| cell_fall | 52 (0 not pass) | sky130_fd_sc_hd__mux2i_2 | A1-Y@A0&S | between points | 303.61 | 307.44 | 3.83 | 1.25 | 15.37 | 0.249 | pass |
| rise_transition | 52 (0 not pass) | sky130_fd_sc_hd__inv_1 | A-Y | between points | 70.93 | 71.66 | 0.73 | 1.02 | 3.58 | 0.203 | pass |
| fall_transition | 52 (0 not pass) | sky130_fd_sc_hd__mux2i_2 | A1-Y@A0&S | between points | 343.52 | 346.47 | 2.96 | 0.85 | 17.32 | 0.171 | pass |

Per cell and table, the item with the largest error as a share of the bound:

| cell | table | arc | point | error (ps) | error (%) | error / bound | status |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | cell_rise | A1_N-Y@!A2_N&B1&!B2 | between points | 1.43 | 0.69 | 0.139 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | cell_fall | B1-Y | between points | 3.89 | 1.06 | 0.211 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | rise_transition | B2-Y@A1_N&A2_N&B1 | between points | 2.47 | 0.90 | 0.180 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | fall_transition | B1-Y | between points | 2.56 | 0.79 | 0.159 | pass |
| sky130_fd_sc_hd__inv_1 | cell_rise | A-Y | between points | 0.48 | 0.48 | 0.097 | pass |
| sky130_fd_sc_hd__inv_1 | cell_fall | A-Y | between points | 0.43 | 1.16 | 0.216 | pass |
| sky130_fd_sc_hd__inv_1 | rise_transition | A-Y | between points | 0.73 | 1.02 | 0.203 | pass |
| sky130_fd_sc_hd__inv_1 | fall_transition | A-Y | between points | 0.61 | 0.83 | 0.165 | pass |
| sky130_fd_sc_hd__inv_8 | cell_rise | A-Y | on the grid | 0.50 | 0.32 | 0.064 | pass |
| sky130_fd_sc_hd__inv_8 | cell_fall | A-Y | between points | 0.09 | 0.07 | 0.014 | pass |
| sky130_fd_sc_hd__inv_8 | rise_transition | A-Y | between points | 0.60 | 0.68 | 0.136 | pass |
| sky130_fd_sc_hd__inv_8 | fall_transition | A-Y | between points | 0.43 | 0.30 | 0.061 | pass |
| sky130_fd_sc_hd__mux2i_2 | cell_rise | A1-Y | between points | 2.22 | 0.70 | 0.140 | pass |
| sky130_fd_sc_hd__mux2i_2 | cell_fall | A1-Y@A0&S | between points | 3.83 | 1.25 | 0.249 | pass |
| sky130_fd_sc_hd__mux2i_2 | rise_transition | A1-Y | between points | 2.03 | 0.77 | 0.154 | pass |
| sky130_fd_sc_hd__mux2i_2 | fall_transition | A1-Y@A0&S | between points | 2.96 | 0.85 | 0.171 | pass |

## Kit reference

The own tables are characterised on the kit layouts extracted by `signoff extract` (C only). Median of |own_ps - kit_ps| / |kit_ps| over the kit's table entries: signoff gives 7.602 % (kit_median_error_tt_100C_1v80_extracted_pct; the specification's bound for extracted netlists is 10 %); signoff's item tt_100C_1v80/extracted is pass: "7.6023 % (at most 10), the median of 17576 entries; sky130_fd_sc_hd__mux2i_2 is furthest, at 10.7%".

The medians below, per cell and Liberty table, are computed here from `build/signoff/fresh/models/reference.tt_100C_1v80.csv` (17576 rows); the last row is over all cells. The overall figure above is signoff's.

| cell | entries | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | all four (%) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | 10816 | 3.884 | 10.428 | 1.881 | 7.588 | 6.428 |
| sky130_fd_sc_hd__inv_1 | 676 | 24.878 | 4.662 | 23.686 | 3.588 | 9.171 |
| sky130_fd_sc_hd__inv_8 | 676 | 5.860 | 6.545 | 5.601 | 3.668 | 5.810 |
| sky130_fd_sc_hd__mux2i_2 | 5408 | 16.029 | 6.497 | 16.483 | 7.257 | 10.718 |
| all cells | 17576 | 6.449 | 9.466 | 6.507 | 7.129 | 7.602 |

## Cells

Grid is index_1 (slew) x index_2 (load) points; index_1 is the slew axis in ns after the probe, as the Liberty tables hold it; refinements is the number of rounds in which the between-point probe split slew intervals (each round adds one index_1 row per interval split, and one index_2 column per load interval of a cell that still missed in a slew interval an earlier round made); probe worst is the largest probe error as a share of the bound, with its table and error; pin capacitance is rise / fall of the arc's related pin.

| cell | arc | grid | index_1 (ns) | refinements | probe worst / bound | pin capacitance (fF) | cell error |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.529 (cell_fall, 1.15 ps) | A: 2.489 / 2.485 | none |
| sky130_fd_sc_hd__inv_8 | A->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.742 (cell_fall, 1.68 ps) | A: 19.677 / 19.653 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.134 (cell_rise, 1.36 ps) | A1_N: 2.460 / 2.453 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.152 (cell_rise, 1.29 ps) | A2_N: 2.636 / 2.625 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.223 (cell_fall, 3.32 ps) | B1: 2.463 / 2.425 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.232 (cell_fall, 7.43 ps) | B2: 2.681 / 2.676 | none |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.251 (cell_fall, 8.75 ps) | A0: 4.958 / 4.937 | none |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.250 (cell_fall, 8.75 ps) | A1: 4.864 / 4.850 | none |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.116 (cell_rise, 1.38 ps) | S: 7.175 / 7.087 | none |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.236 (cell_fall, 4.54 ps) | S: 7.175 / 7.087 | none |

## Slowest side state

Each table point is the slowest of the sessions (side state and input edge) that give its output edge. Per arc and table: the session slowest at the most grid points, at how many of them, and how many sessions were slowest somewhere (from the summary).

| cell | arc | sense | table | slowest session | grid points | sessions slowest somewhere |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | cell_rise | A fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | rise_transition | A fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | cell_fall | A rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | fall_transition | A rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | cell_rise | A fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | rise_transition | A fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | cell_fall | A rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | fall_transition | A rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | cell_rise | A2_N=0 B1=0 B2=1, A1_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | rise_transition | A2_N=0 B1=0 B2=1, A1_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | cell_fall | A2_N=0 B1=0 B2=1, A1_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | fall_transition | A2_N=0 B1=0 B2=1, A1_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | cell_rise | A1_N=0 B1=0 B2=1, A2_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | rise_transition | A1_N=0 B1=0 B2=1, A2_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | cell_fall | A1_N=0 B1=0 B2=1, A2_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | fall_transition | A1_N=0 B1=0 B2=1, A2_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | cell_rise | A1_N=0 A2_N=1 B2=1, B1 fall | 160 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | rise_transition | A1_N=0 A2_N=1 B2=1, B1 fall | 156 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | cell_fall | A1_N=1 A2_N=1 B2=1, B1 rise | 162 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | fall_transition | A1_N=0 A2_N=1 B2=1, B1 rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | cell_rise | A1_N=0 A2_N=1 B1=1, B2 fall | 164 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | rise_transition | A1_N=0 A2_N=1 B1=1, B2 fall | 145 of 169 | 3 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | cell_fall | A1_N=1 A2_N=1 B1=1, B2 rise | 152 of 169 | 2 |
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
| `bondbreak char --corner tt_100C_1v80 --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2 --netlist build/extracted/{cell}.spice` | `build/extracted/{cell}.spice` | 60 | 60 | 119.4 |

## Own vs kit, per entry

(own_ps - kit_ps) / kit_ps in % for each row of `reference.tt_100C_1v80.csv`, one panel per table; 19 entries beyond ±60 % are drawn in the end bins (cell_rise: 6, cell_fall: 13).

![own vs kit table (%)](fresh_tt_100C_1v80_errors.png)
