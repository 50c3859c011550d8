# Fresh library tt_025C_1v80: make signoff and make paths of 2026-12-21 at commit cd7e3ea; sign-off verdict PASS

| run | corner | sign-off report | verdict |
|---|---|---|---|
| make signoff and make paths of 2026-12-21 at commit cd7e3ea | tt_025C_1v80 | `build/signoff/fresh/report.json` | **PASS** |

## Tables against ngspice

Signoff's arcs check (208 table items at tt_025C_1v80) compares the Liberty table with a direct ngspice run at a grid point and at a point between grid points. Error is |table - ngspice|; bound is 5 % of the ngspice value or 2 ps, whichever is larger. Per table, the item with the largest error as a share of the bound:

| table | items | cell | arc | point | table (ps) | ngspice (ps) | error (ps) | error (%) | bound (ps) | error / bound | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 52 (0 not pass) | sky130_fd_sc_hd__mux2i_2 | A1-Y | between points | 858.58 | 866.15 | 7.57 | 0.87 | 43.31 | 0.175 | pass |
| cell_fall | 52 (0 not pass) | sky130_fd_sc_hd__inv_8 | A-Y | between points | 508.18 | 516.16 | 7.98 | 1.55 | 25.81 | 0.309 | pass |
| rise_transition | 52 (0 not pass) | sky130_fd_sc_hd__a2bb2oi_1 | B1-Y@A1_N&!A2_N&B2 | between points | 244.89 | 246.82 | 1.93 | 0.78 | 12.34 | 0.156 | pass |
| fall_transition | 52 (0 not pass) | sky130_fd_sc_hd__inv_8 | A-Y | between points | 412.53 | 418.43 | 5.90 | 1.41 | 20.92 | 0.282 | pass |

Per cell and table, the item with the largest error as a share of the bound:

| cell | table | arc | point | error (ps) | error (%) | error / bound | status |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | cell_rise | B1-Y@A1_N&A2_N&B2 | between points | 3.48 | 0.57 | 0.113 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | cell_fall | B1-Y@A1_N&!A2_N&B2 | between points | 1.69 | 1.11 | 0.222 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | rise_transition | B1-Y@A1_N&!A2_N&B2 | between points | 1.93 | 0.78 | 0.156 | pass |
| sky130_fd_sc_hd__a2bb2oi_1 | fall_transition | B2-Y | between points | 2.97 | 0.90 | 0.180 | pass |
| sky130_fd_sc_hd__inv_1 | cell_rise | A-Y | on the grid | 0.53 | 0.25 | 0.050 | pass |
| sky130_fd_sc_hd__inv_1 | cell_fall | A-Y | on the grid | 0.13 | 0.16 | 0.031 | pass |
| sky130_fd_sc_hd__inv_1 | rise_transition | A-Y | on the grid | 0.67 | 0.24 | 0.048 | pass |
| sky130_fd_sc_hd__inv_1 | fall_transition | A-Y | on the grid | 0.79 | 0.53 | 0.105 | pass |
| sky130_fd_sc_hd__inv_8 | cell_rise | A-Y | between points | 0.53 | 0.23 | 0.047 | pass |
| sky130_fd_sc_hd__inv_8 | cell_fall | A-Y | between points | 7.98 | 1.55 | 0.309 | pass |
| sky130_fd_sc_hd__inv_8 | rise_transition | A-Y | on the grid | 0.22 | 0.52 | 0.104 | pass |
| sky130_fd_sc_hd__inv_8 | fall_transition | A-Y | between points | 5.90 | 1.41 | 0.282 | pass |
| sky130_fd_sc_hd__mux2i_2 | cell_rise | A1-Y | between points | 7.57 | 0.87 | 0.175 | pass |
| sky130_fd_sc_hd__mux2i_2 | cell_fall | A0-Y@!A1&!S | between points | 1.93 | 1.01 | 0.203 | pass |
| sky130_fd_sc_hd__mux2i_2 | rise_transition | A0-Y | between points | 4.11 | 0.54 | 0.109 | pass |
| sky130_fd_sc_hd__mux2i_2 | fall_transition | A0-Y@!A1&!S | between points | 1.73 | 0.96 | 0.192 | pass |

## Kit reference

The own tables are characterised on the kit layouts extracted by `signoff extract` (C only). Median of |own_ps - kit_ps| / |kit_ps| over the kit's table entries: signoff gives 8.106 % (kit_median_error_tt_025C_1v80_extracted_pct; the specification's bound for extracted netlists is 10 %); signoff's item tt_025C_1v80/extracted is pass: "8.1056 % (at most 10), the median of 17628 entries; sky130_fd_sc_hd__mux2i_2 is furthest, at 11%".

The medians below, per cell and Liberty table, are computed here from `build/signoff/fresh/models/reference.tt_025C_1v80.csv` (17628 rows); the last row is over all cells. The overall figure above is signoff's.

| cell | entries | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | all four (%) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | 10816 | 4.605 | 11.680 | 2.656 | 7.391 | 6.885 |
| sky130_fd_sc_hd__inv_1 | 676 | 26.077 | 3.525 | 28.025 | 3.861 | 9.256 |
| sky130_fd_sc_hd__inv_8 | 728 | 4.236 | 7.460 | 4.501 | 3.408 | 5.194 |
| sky130_fd_sc_hd__mux2i_2 | 5408 | 14.428 | 7.173 | 15.242 | 8.660 | 11.042 |
| all cells | 17628 | 6.556 | 10.468 | 7.431 | 7.604 | 8.106 |

## Cells

Grid is index_1 (slew) x index_2 (load) points; index_1 is the slew axis in ns after the probe, as the Liberty tables hold it; refinements is the number of rounds in which the between-point probe split slew intervals (each round adds one index_1 row per interval split, and one index_2 column per load interval of a cell that still missed in a slew interval an earlier round made); probe worst is the largest probe error as a share of the bound, with its table and error; pin capacitance is rise / fall of the arc's related pin.

| cell | arc | grid | index_1 (ns) | refinements | probe worst / bound | pin capacitance (fF) | cell error |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.721 (cell_fall, 1.44 ps) | A: 2.423 / 2.419 | none |
| sky130_fd_sc_hd__inv_8 | A->Y | 14 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.217, 1.5 | 1 | 0.687 (cell_fall, 1.37 ps) | A: 19.152 / 19.129 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.152 (cell_rise, 1.60 ps) | A1_N: 2.389 / 2.381 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.217 (fall_transition, 0.44 ps) | A2_N: 2.570 / 2.559 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.263 (cell_fall, 1.55 ps) | B1: 2.382 / 2.347 | none |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.272 (cell_fall, 1.45 ps) | B2: 2.607 / 2.603 | none |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.277 (cell_fall, 1.43 ps) | A0: 4.825 / 4.806 | none |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.272 (cell_fall, 1.44 ps) | A1: 4.733 / 4.719 | none |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.133 (cell_rise, 1.65 ps) | S: 6.951 / 6.869 | none |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | 13 x 13 | 0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08067, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.988, 1.5 | 0 | 0.264 (cell_fall, 1.54 ps) | S: 6.951 / 6.869 | none |

## Slowest side state

Each table point is the slowest of the sessions (side state and input edge) that give its output edge. Per arc and table: the session slowest at the most grid points, at how many of them, and how many sessions were slowest somewhere (from the summary).

| cell | arc | sense | table | slowest session | grid points | sessions slowest somewhere |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | cell_rise | A fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | rise_transition | A fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | cell_fall | A rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_1 | A->Y | negative_unate | fall_transition | A rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | cell_rise | A fall | 182 of 182 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | rise_transition | A fall | 182 of 182 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | cell_fall | A rise | 182 of 182 | 1 |
| sky130_fd_sc_hd__inv_8 | A->Y | negative_unate | fall_transition | A rise | 182 of 182 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | cell_rise | A2_N=0 B1=0 B2=1, A1_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | rise_transition | A2_N=0 B1=0 B2=1, A1_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | cell_fall | A2_N=0 B1=0 B2=1, A1_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | positive_unate | fall_transition | A2_N=0 B1=0 B2=1, A1_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | cell_rise | A1_N=0 B1=0 B2=1, A2_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | rise_transition | A1_N=0 B1=0 B2=1, A2_N rise | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | cell_fall | A1_N=0 B1=0 B2=1, A2_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | positive_unate | fall_transition | A1_N=0 B1=0 B2=1, A2_N fall | 169 of 169 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | cell_rise | A1_N=0 A2_N=1 B2=1, B1 fall | 162 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | rise_transition | A1_N=0 A2_N=1 B2=1, B1 fall | 158 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | cell_fall | A1_N=0 A2_N=1 B2=1, B1 rise | 129 of 169 | 3 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | negative_unate | fall_transition | A1_N=0 A2_N=1 B2=1, B1 rise | 168 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | cell_rise | A1_N=0 A2_N=1 B1=1, B2 fall | 164 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | rise_transition | A1_N=0 A2_N=1 B1=1, B2 fall | 154 of 169 | 2 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | negative_unate | cell_fall | A1_N=0 A2_N=1 B1=1, B2 rise | 124 of 169 | 2 |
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
| `bondbreak char --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2 --netlist build/extracted/{cell}.spice` | `build/extracted/{cell}.spice` | 62 | 62 | 138.7 |

## Own vs kit, per entry

(own_ps - kit_ps) / kit_ps in % for each row of `reference.tt_025C_1v80.csv`, one panel per table; 18 entries beyond ±60 % are drawn in the end bins (cell_rise: 1, cell_fall: 17).

![own vs kit table (%)](fresh_tt_025C_1v80_errors.png)

## Findings

### inv_1's rise arcs against the kit's tables

On the extracted netlists inv_1's `cell_rise` and `rise_transition` lie 26 % and 28 % (median) above
the kit's tables, while its fall arcs and all of inv_8's tables lie within 7.5 % (the per-cell table
above). Probe runs of 2026-12-19 (191 ngspice runs on the kit's tt models at 25 C and 1.8 V, by the
characteriser's own definitions of delay and transition, at 3 slews x 3 loads of the kit's grid and at
two loads per cell for the load slopes) give this answer:

- **The gap is in the kit's pull-up strength per PMOS finger, which grows as the cell gets smaller;
  with the kit's models every finger drives the same.** The load slope of `cell_rise` times the number
  of PMOS fingers, at 0.1225 ns slew, in kOhm x finger: the kit's tables give 5.83 (inv_1), 6.47
  (inv_2), 7.38 (inv_4), 8.08 (inv_8); ngspice on the extracted netlists gives 7.43, 7.44, 7.44, 7.44.
  inv_8's table happens to lie on ngspice's value; inv_1's implies a pull-up 27 % stronger. On the
  fall side the kit's per-finger slope moves by 7 % (3.94 to 4.23) and ngspice's by 2 % (3.85 to 3.92).
- **The netlists are not the cause.** The kit's plain netlist, its CDL and the extracted netlist all
  give inv_1 one `pfet_01v8_hvt` of w = 1 um, l = 0.15 um, and inv_8 eight of the same; every finger
  falls in the same model bin. The extracted diffusion areas and perimeters leave |Idsat| at 133.7 uA
  (`tests/cases/inv1_rise/pfet_idsat.sp`, devices p0 and p1). The plain and extracted load slopes agree
  within 1 % (2.4 % at 0.65 ns); extraction adds intrinsic delay only (inv_1 `cell_rise` at 1.3 fF:
  -3 % against the kit on the plain netlist, +20 % on the extracted one).
- **A layout-dependent stress effect explains part of it, and is suggestive only.** The kit's
  `pfet_01v8_hvt` model cards carry length-of-diffusion (LOD) parameters (ku0, kvth0, saref = 1.1 um)
  that act only when a device is given its SA/SB, which neither netlist gives. With inv_1's layout
  SA = SB = 0.26 um its PMOS |Idsat| rises 16 % (`pfet_idsat.sp`, p2); with each finger's layout SA/SB
  (`tests/cases/inv1_rise/finger_idsat_lod.sp`) the per-finger rise slopes become 6.44, 6.81, 7.14,
  7.40: the kit's order, with about 40 % of its spread. inv_1's rise medians then fall to +7.5 % and
  +12.1 %, inv_8 stays within 5 % and inv_1's fall within 3 %. The other 60 % of the kit's trend, and
  its 7 % on the NMOS side, are unexplained; whether the kit's tables were made with SA/SB or another
  stress model cannot be checked on this machine.
- **Rejected by shape:** a wider PMOS (w = 1.3 to 1.4 um) meets the median but leaves +26 % to +29 %
  at 0.65 ns and 1.3 fF and would raise inv_1's pin capacitance by about 20 %; a standard-Vt
  `pfet_01v8` is 20 % fast at slow input and small load.

What follows: nothing is fitted to the kit. inv_1's tables stay ngspice's on the extracted netlist,
which is the netlist `signoff run` simulates (it carries no SA/SB either), and the kit median of the
sample, inv_1 included, is within the specification's 10 %. Giving the characterised netlists their
layout SA/SB would make them differ from the netlist signoff judges; it is recorded here, not built.
The two decks named above are kept; the scripts of the arc sweeps and load slopes were probe scripts
and are not kept in the project.
