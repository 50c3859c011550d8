# Derates and timed paths, ci__ss_100C_1v60: make left-out-corners of 2026-12-20 at commit 6d2d433

| run | profile | timing corner | derate CSV | derate Tcl | timed paths | fresh Liberty | EOL Liberty |
|---|---|---|---|---|---|---|---|
| make left-out-corners of 2026-12-20 at commit 6d2d433 | ci | ss_100C_1v60 | `build/corners/derate/ci__ss_100C_1v60.csv` | `build/corners/derate/ci__ss_100C_1v60.tcl` | `build/corners/paths/ci__ss_100C_1v60.json` | `build/corners/lib/fresh/ss_100C_1v60.lib` | `build/corners/lib/eol/ci__ss_100C_1v60.lib` |

## Derates per arc and output edge

Ratio: aged / fresh cell delay (cell_rise for the rise edge, cell_fall for the fall edge) at the same (index_1, index_2) pair of both Liberty files, taken where the fresh delay is at least max(2 ps, 10 % of the input slew); below that floor, the number of points and the largest |aged - fresh|. The ratio at the profile's slew and load (0.1 ns, 0.01 pF) is bilinear in both tables. Early derate: min(1, least ratio); late derate: greatest ratio. Every figure of `ci__ss_100C_1v60.csv` agrees with the same function (bondbreak.aging.derate) run again on the two Liberty files at the timed paths' slew and load: the CSV belongs to these libraries and this profile point.

| cell | arc | output edge | least ratio | greatest ratio | ratio at (0.1 ns, 0.01 pF) | points with a ratio | points below the floor | early derate | late derate |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | rise | 1.0528 at (0.07937 ns, 0.0005 pF) | 1.1384 at (2.979 ns, 0.0005 pF) | 1.0688 | 182 | 0 | 1.000000 | 1.138426 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | 1.0388 at (0.01 ns, 0.0005 pF) | 1.2695 at (1.057 ns, 0.0005 pF) | 1.0408 | 164 | 18 (worst 132.06 ps) | 1.000000 | 1.269515 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise | 1.0512 at (0.07937 ns, 0.005799 pF) | 1.1698 at (5 ns, 0.0005 pF) | 1.0576 | 240 | 0 | 1.000000 | 1.169760 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall | 1.0152 at (0.01 ns, 0.01168 pF) | 1.0975 at (0.63 ns, 0.0005 pF) | 1.0291 | 182 | 58 (worst 45.88 ps) | 1.000000 | 1.097532 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise | 1.0563 at (0.2236 ns, 0.0005 pF) | 1.1116 at (5 ns, 0.0005 pF) | 1.0779 | 169 | 0 | 1.000000 | 1.111557 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall | 1.0497 at (0.02817 ns, 0.1488 pF) | 1.1477 at (5 ns, 0.0005 pF) | 1.0670 | 169 | 0 | 1.000000 | 1.147665 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise | 1.0465 at (0.2236 ns, 0.0005 pF) | 1.1137 at (5 ns, 0.002077 pF) | 1.0706 | 166 | 3 (worst 57.87 ps) | 1.000000 | 1.113668 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall | 1.0499 at (0.02817 ns, 0.1488 pF) | 1.1482 at (5 ns, 0.0005 pF) | 1.0672 | 169 | 0 | 1.000000 | 1.148234 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise | 1.0563 at (0.2236 ns, 0.0005 pF) | 1.1116 at (5 ns, 0.0005 pF) | 1.0779 | 169 | 0 | 1.000000 | 1.111557 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall | 1.0497 at (0.02817 ns, 0.1488 pF) | 1.1477 at (5 ns, 0.0005 pF) | 1.0670 | 169 | 0 | 1.000000 | 1.147665 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise | 1.0521 at (0.2236 ns, 0.0005 pF) | 1.1146 at (5 ns, 0.001292 pF) | 1.0774 | 167 | 2 (worst 58.31 ps) | 1.000000 | 1.114630 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall | 1.0499 at (0.02817 ns, 0.1488 pF) | 1.1481 at (5 ns, 0.0005 pF) | 1.0671 | 169 | 0 | 1.000000 | 1.148141 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise | 1.0601 at (0.2236 ns, 0.0005 pF) | 1.1133 at (5 ns, 0.003338 pF) | 1.0796 | 165 | 4 (worst 56.04 ps) | 1.000000 | 1.113297 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall | 1.0476 at (0.3753 ns, 0.1488 pF) | 1.1174 at (5 ns, 0.0005 pF) | 1.0662 | 169 | 0 | 1.000000 | 1.117441 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise | 1.0503 at (0.1332 ns, 0.0005 pF) | 1.1095 at (5 ns, 0.008625 pF) | 1.0727 | 163 | 6 (worst 56.12 ps) | 1.000000 | 1.109507 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall | 1.0477 at (0.3753 ns, 0.1488 pF) | 1.1179 at (5 ns, 0.0005 pF) | 1.0664 | 169 | 0 | 1.000000 | 1.117904 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise | 1.0601 at (0.2236 ns, 0.0005 pF) | 1.1133 at (5 ns, 0.003338 pF) | 1.0796 | 165 | 4 (worst 56.04 ps) | 1.000000 | 1.113297 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall | 1.0476 at (0.3753 ns, 0.1488 pF) | 1.1174 at (5 ns, 0.0005 pF) | 1.0662 | 169 | 0 | 1.000000 | 1.117441 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise | 1.0566 at (0.2236 ns, 0.0005 pF) | 1.1131 at (5 ns, 0.005366 pF) | 1.0793 | 164 | 5 (worst 56.26 ps) | 1.000000 | 1.113094 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall | 1.0477 at (0.3753 ns, 0.1488 pF) | 1.1178 at (5 ns, 0.0005 pF) | 1.0663 | 169 | 0 | 1.000000 | 1.117821 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise | 1.0687 at (0.2236 ns, 0.0005 pF) | 1.1710 at (5 ns, 0.0005 pF) | 1.0836 | 169 | 0 | 1.000000 | 1.171010 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall | 1.0079 at (0.01 ns, 0.0005 pF) | 1.0282 at (0.01 ns, 0.1488 pF) | 1.0180 | 165 | 4 (worst 9.74 ps) | 1.000000 | 1.028204 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise | 1.0687 at (0.2236 ns, 0.0005 pF) | 1.1710 at (5 ns, 0.0005 pF) | 1.0836 | 169 | 0 | 1.000000 | 1.171010 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall | 1.0079 at (0.01 ns, 0.0005 pF) | 1.0282 at (0.01 ns, 0.1488 pF) | 1.0180 | 165 | 4 (worst 9.74 ps) | 1.000000 | 1.028211 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise | 1.0687 at (0.2236 ns, 0.0005 pF) | 1.1710 at (5 ns, 0.0005 pF) | 1.0836 | 169 | 0 | 1.000000 | 1.171010 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall | 1.0079 at (0.01 ns, 0.0005 pF) | 1.0282 at (0.01 ns, 0.1488 pF) | 1.0180 | 165 | 4 (worst 9.74 ps) | 1.000000 | 1.028211 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise | 1.0687 at (0.2236 ns, 0.0005 pF) | 1.1710 at (5 ns, 0.0005 pF) | 1.0837 | 169 | 0 | 1.000000 | 1.171035 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall | 1.0075 at (0.01 ns, 0.0005 pF) | 1.0282 at (0.01 ns, 0.1488 pF) | 1.0180 | 165 | 4 (worst 9.72 ps) | 1.000000 | 1.028204 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise | 1.0682 at (0.2236 ns, 0.0005 pF) | 1.1844 at (5 ns, 0.0005 pF) | 1.0838 | 169 | 0 | 1.000000 | 1.184428 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall | 1.0114 at (0.01 ns, 0.0005 pF) | 1.1373 at (2.979 ns, 0.0005 pF) | 1.0237 | 164 | 5 (worst 71.35 ps) | 1.000000 | 1.137325 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise | 1.0682 at (0.2236 ns, 0.0005 pF) | 1.1844 at (5 ns, 0.0005 pF) | 1.0837 | 169 | 0 | 1.000000 | 1.184428 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall | 1.0114 at (0.01 ns, 0.0005 pF) | 1.1373 at (2.979 ns, 0.0005 pF) | 1.0237 | 164 | 5 (worst 71.35 ps) | 1.000000 | 1.137322 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise | 1.0682 at (0.2236 ns, 0.0005 pF) | 1.1844 at (5 ns, 0.0005 pF) | 1.0838 | 169 | 0 | 1.000000 | 1.184428 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall | 1.0114 at (0.01 ns, 0.0005 pF) | 1.1373 at (2.979 ns, 0.0005 pF) | 1.0237 | 164 | 5 (worst 71.35 ps) | 1.000000 | 1.137325 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise | 1.0680 at (0.2236 ns, 0.0005 pF) | 1.1844 at (5 ns, 0.0005 pF) | 1.0838 | 169 | 0 | 1.000000 | 1.184426 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall | 1.0110 at (0.01 ns, 0.0005 pF) | 1.1374 at (2.979 ns, 0.0005 pF) | 1.0236 | 164 | 5 (worst 71.32 ps) | 1.000000 | 1.137432 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise | 1.0587 at (0.3753 ns, 0.002352 pF) | 1.1226 at (5 ns, 0.0005 pF) | 1.0795 | 169 | 0 | 1.000000 | 1.122615 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall | 1.0080 at (0.01 ns, 0.0005 pF) | 1.1114 at (2.979 ns, 0.0005 pF) | 1.0177 | 163 | 6 (worst 57.95 ps) | 1.000000 | 1.111406 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise | 1.0573 at (0.2236 ns, 0.001404 pF) | 1.1255 at (5 ns, 0.0005 pF) | 1.0781 | 169 | 0 | 1.000000 | 1.125471 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall | 1.0080 at (0.01 ns, 0.0005 pF) | 1.1114 at (2.979 ns, 0.0005 pF) | 1.0177 | 163 | 6 (worst 57.95 ps) | 1.000000 | 1.111406 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise | 1.0587 at (0.3753 ns, 0.002352 pF) | 1.1226 at (5 ns, 0.0005 pF) | 1.0795 | 169 | 0 | 1.000000 | 1.122615 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall | 1.0169 at (0.01 ns, 0.0005 pF) | 1.1220 at (2.979 ns, 0.003941 pF) | 1.0219 | 159 | 10 (worst 54.80 ps) | 1.000000 | 1.121980 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise | 1.0586 at (0.3753 ns, 0.003941 pF) | 1.1232 at (5 ns, 0.0005 pF) | 1.0796 | 169 | 0 | 1.000000 | 1.123248 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall | 1.0081 at (0.01 ns, 0.0005 pF) | 1.1090 at (2.979 ns, 0.0005 pF) | 1.0177 | 163 | 6 (worst 57.81 ps) | 1.000000 | 1.109040 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise | 1.0571 at (0.2236 ns, 0.001404 pF) | 1.1260 at (5 ns, 0.0005 pF) | 1.0782 | 169 | 0 | 1.000000 | 1.125950 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall | 1.0081 at (0.01 ns, 0.0005 pF) | 1.1090 at (2.979 ns, 0.0005 pF) | 1.0177 | 163 | 6 (worst 57.81 ps) | 1.000000 | 1.109040 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise | 1.0586 at (0.3753 ns, 0.003941 pF) | 1.1232 at (5 ns, 0.0005 pF) | 1.0796 | 169 | 0 | 1.000000 | 1.123248 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall | 1.0173 at (0.01 ns, 0.0005 pF) | 1.1214 at (2.979 ns, 0.003941 pF) | 1.0221 | 159 | 10 (worst 54.54 ps) | 1.000000 | 1.121408 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise | 1.0608 at (0.1332 ns, 0.0005 pF) | 1.1655 at (5 ns, 0.0005 pF) | 1.0709 | 169 | 0 | 1.000000 | 1.165452 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall | 1.0270 at (0.07937 ns, 0.2449 pF) | 1.1200 at (5 ns, 0.0005 pF) | 1.0412 | 169 | 0 | 1.000000 | 1.120032 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise | 1.0691 at (0.2236 ns, 0.0005 pF) | 1.1601 at (5 ns, 0.0005 pF) | 1.0780 | 169 | 0 | 1.000000 | 1.160111 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall | 1.0063 at (0.01 ns, 0.0005 pF) | 1.0232 at (0.01 ns, 0.2449 pF) | 1.0122 | 164 | 5 (worst 7.41 ps) | 1.000000 | 1.023211 |

Aged points not on the fresh grid: none in any row.

`ci__ss_100C_1v60.tcl` holds 16 set_timing_derate lines on library bondbreak_sky130_fd_sc_hd__ss_100C_1v60 (that of `ss_100C_1v60.lib`): per lib cell and output edge, -late is the greatest late derate and -early the least early derate over the cell's arcs; each equals the value the CSV gives. `set_timing_derate -cell_delay` on a lib cell scales the delay of every timing arc of that cell in OpenSTA: combinational arcs and, of a three-state cell, its three_state_enable and three_state_disable arcs alike; the arcs above are the ones whose ratios set its value.

## Timed paths

From `build/corners/paths/ci__ss_100C_1v60.json`: each chain timed by OpenSTA with each library and simulated by ngspice on the matching transistor netlists, at the profile's input slew and load (0.1 ns, 0.01 pF) and at the four corners of the tables (smallest and largest index_1 of the first stage's arc, index_2 of the last stage's arc). Error: (STA - ngspice) / ngspice per input edge; worst: the error of larger magnitude. With the SDF read back, OpenSTA's path delays differ from those below by at most 1257.892 ps.

Chains (side inputs held at the constants that sensitise each stage):

- inv6: inv_1 A->Y -> inv_8 A->Y -> inv_1 A->Y -> inv_1 A->Y -> inv_8 A->Y -> inv_1 A->Y; input rise -> output rise, input fall -> output fall
- a2bb2oi_A1_N: a2bb2oi_1 A1_N->Y (A2_N=0 B1=0 B2=1) -> inv_1 A->Y -> a2bb2oi_1 A1_N->Y (A2_N=0 B1=0 B2=1); input rise -> output fall, input fall -> output rise
- a2bb2oi_B1: a2bb2oi_1 B1->Y (A1_N=1 A2_N=0 B2=1) -> inv_1 A->Y -> a2bb2oi_1 B1->Y (A1_N=1 A2_N=0 B2=1); input rise -> output fall, input fall -> output rise
- mux2i_A0: mux2i_2 A0->Y (A1=1 S=0) -> inv_1 A->Y -> mux2i_2 A0->Y (A1=1 S=0); input rise -> output fall, input fall -> output rise
- mux2i_S: mux2i_2 S->Y (A0=0 A1=1) -> inv_1 A->Y -> mux2i_2 S->Y (A0=0 A1=1); input rise -> output fall, input fall -> output rise
- nor3_A: not part of this run (nor3_1 not characterised)
- nor3_C: not part of this run (nor3_1 not characterised)
- ebufn_A: not part of this run (ebufn_2 not characterised)

Gated paths (fresh and eol): 50, of which 0 beyond 10 %; the worst +8.67 % (a2bb2oi_B1, max_slew_min_load, eol, rise input).

| chain | point | slew, load | case | library | ngspice on | STA rise (ps) | STA fall (ps) | ngspice rise (ps) | ngspice fall (ps) | error rise (%) | error fall (%) | worst (%) | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv6 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 710.915 | 686.445 | 698.534 | 679.968 | +1.77 | +0.95 | +1.77 (rise) | within |
| inv6 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 759.734 | 732.233 | 748.188 | 726.616 | +1.54 | +0.77 | +1.54 (rise) | within |
| inv6 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 857.925 | 824.411 | 748.188 | 726.616 | +14.67 | +13.46 | +14.67 (rise) | figure |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 572.695 | 594.596 | 558.622 | 583.415 | +2.52 | +1.92 | +2.52 (rise) | within |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 612.054 | 636.770 | 598.653 | 626.178 | +2.24 | +1.69 | +2.24 (rise) | within |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 687.526 | 714.089 | 598.653 | 626.178 | +14.85 | +14.04 | +14.85 (rise) | figure |
| inv6 | min_slew_max_load | (0.01 ns, 0.4097 pF) | fresh | fresh | extracted netlists | 4739.779 | 2592.817 | 4733.370 | 2589.720 | +0.14 | +0.12 | +0.14 (rise) | within |
| inv6 | min_slew_max_load | (0.01 ns, 0.4097 pF) | eol | EOL | aged netlists | 5125.383 | 2727.905 | 5120.480 | 2725.860 | +0.10 | +0.08 | +0.10 (rise) | within |
| inv6 | min_slew_max_load | (0.01 ns, 0.4097 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 5977.703 | 2988.916 | 5120.480 | 2725.860 | +16.74 | +9.65 | +16.74 (rise) | figure |
| inv6 | max_slew_min_load | (5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 1475.582 | 2257.501 | 1399.870 | 2284.560 | +5.41 | -1.18 | +5.41 (rise) | within |
| inv6 | max_slew_min_load | (5 ns, 0.0005 pF) | eol | EOL | aged netlists | 1681.884 | 2473.774 | 1596.350 | 2499.770 | +5.36 | -1.04 | +5.36 (rise) | within |
| inv6 | max_slew_min_load | (5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1710.421 | 2823.367 | 1596.350 | 2499.770 | +7.15 | +12.95 | +12.95 (fall) | figure |
| inv6 | max_slew_max_load | (5 ns, 0.4097 pF) | fresh | fresh | extracted netlists | 5642.666 | 4255.723 | 5574.670 | 4290.910 | +1.22 | -0.82 | +1.22 (rise) | within |
| inv6 | max_slew_max_load | (5 ns, 0.4097 pF) | eol | EOL | aged netlists | 6195.212 | 4564.909 | 6118.180 | 4599.520 | +1.26 | -0.75 | +1.26 (rise) | within |
| inv6 | max_slew_max_load | (5 ns, 0.4097 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 7000.597 | 5098.195 | 6118.180 | 4599.520 | +14.42 | +10.84 | +14.42 (rise) | figure |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 600.804 | 726.555 | 594.503 | 731.825 | +1.06 | -0.72 | +1.06 (rise) | within |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 643.561 | 783.627 | 636.652 | 789.405 | +1.09 | -0.73 | +1.09 (rise) | within |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 697.650 | 858.090 | 636.652 | 789.405 | +9.58 | +8.70 | +9.58 (rise) | figure |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 492.487 | 471.778 | 485.627 | 476.612 | +1.41 | -1.01 | +1.41 (rise) | within |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 531.448 | 506.837 | 524.018 | 511.983 | +1.42 | -1.01 | +1.42 (rise) | within |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 571.973 | 557.710 | 524.018 | 511.983 | +9.15 | +8.93 | +9.15 (rise) | figure |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.1488 pF) | fresh | fresh | extracted netlists | 1255.074 | 3742.862 | 1249.210 | 3751.880 | +0.47 | -0.24 | +0.47 (rise) | within |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.1488 pF) | eol | EOL | aged netlists | 1326.391 | 4087.448 | 1319.950 | 4097.230 | +0.49 | -0.24 | +0.49 (rise) | within |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.1488 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1447.602 | 4432.073 | 1319.950 | 4097.230 | +9.67 | +8.17 | +9.67 (rise) | figure |
| a2bb2oi_A1_N | max_slew_min_load | (5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 876.410 | 1597.472 | 864.661 | 1595.610 | +1.36 | +0.12 | +1.36 (rise) | within |
| a2bb2oi_A1_N | max_slew_min_load | (5 ns, 0.0005 pF) | eol | EOL | aged netlists | 962.496 | 1804.072 | 949.989 | 1799.940 | +1.32 | +0.23 | +1.32 (rise) | within |
| a2bb2oi_A1_N | max_slew_min_load | (5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1026.383 | 1855.437 | 949.989 | 1799.940 | +8.04 | +3.08 | +8.04 (rise) | figure |
| a2bb2oi_A1_N | max_slew_max_load | (5 ns, 0.1488 pF) | fresh | fresh | extracted netlists | 1639.065 | 4868.047 | 1628.210 | 4869.290 | +0.67 | -0.03 | +0.67 (rise) | within |
| a2bb2oi_A1_N | max_slew_max_load | (5 ns, 0.1488 pF) | eol | EOL | aged netlists | 1757.501 | 5384.479 | 1745.910 | 5383.900 | +0.66 | +0.01 | +0.66 (rise) | within |
| a2bb2oi_A1_N | max_slew_max_load | (5 ns, 0.1488 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1902.090 | 5729.198 | 1745.910 | 5383.900 | +8.95 | +6.41 | +8.95 (rise) | figure |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 353.008 | 672.532 | 360.752 | 653.024 | -2.15 | +2.99 | +2.99 (fall) | within |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 363.218 | 729.130 | 372.090 | 707.966 | -2.38 | +2.99 | +2.99 (fall) | within |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 425.083 | 771.460 | 372.090 | 707.966 | +14.24 | +8.97 | +14.24 (rise) | figure |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 231.049 | 418.438 | 238.078 | 396.608 | -2.95 | +5.50 | +5.50 (fall) | within |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 238.515 | 453.388 | 246.555 | 429.492 | -3.26 | +5.56 | +5.56 (fall) | within |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 280.607 | 479.700 | 246.555 | 429.492 | +13.81 | +11.69 | +13.81 (rise) | figure |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.1488 pF) | fresh | fresh | extracted netlists | 1553.683 | 3680.796 | 1563.480 | 3670.590 | -0.63 | +0.28 | -0.63 (rise) | within |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.1488 pF) | eol | EOL | aged netlists | 1599.795 | 4024.662 | 1610.530 | 4013.740 | -0.67 | +0.27 | -0.67 (rise) | within |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.1488 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1847.171 | 4225.652 | 1610.530 | 4013.740 | +14.69 | +5.28 | +14.69 (rise) | figure |
| a2bb2oi_B1 | max_slew_min_load | (5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 808.589 | 1646.770 | 746.799 | 1597.820 | +8.27 | +3.06 | +8.27 (rise) | within |
| a2bb2oi_B1 | max_slew_min_load | (5 ns, 0.0005 pF) | eol | EOL | aged netlists | 839.073 | 1880.556 | 772.107 | 1816.210 | +8.67 | +3.54 | +8.67 (rise) | within |
| a2bb2oi_B1 | max_slew_min_load | (5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 978.237 | 1889.481 | 772.107 | 1816.210 | +26.70 | +4.03 | +26.70 (rise) | figure |
| a2bb2oi_B1 | max_slew_max_load | (5 ns, 0.1488 pF) | fresh | fresh | extracted netlists | 2133.403 | 4909.951 | 2074.050 | 4868.940 | +2.86 | +0.84 | +2.86 (rise) | within |
| a2bb2oi_B1 | max_slew_max_load | (5 ns, 0.1488 pF) | eol | EOL | aged netlists | 2202.236 | 5452.860 | 2137.780 | 5398.790 | +3.02 | +1.00 | +3.02 (rise) | within |
| a2bb2oi_B1 | max_slew_max_load | (5 ns, 0.1488 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 2547.383 | 5636.376 | 2137.780 | 5398.790 | +19.16 | +4.40 | +19.16 (rise) | figure |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 303.252 | 530.909 | 320.941 | 517.859 | -5.51 | +2.52 | -5.51 (rise) | within |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 316.643 | 572.329 | 335.676 | 559.862 | -5.67 | +2.23 | -5.67 (rise) | within |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 364.603 | 597.295 | 335.676 | 559.862 | +8.62 | +6.69 | +8.62 (rise) | figure |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 222.851 | 388.845 | 238.214 | 375.575 | -6.45 | +3.53 | -6.45 (rise) | within |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 234.041 | 419.562 | 250.675 | 406.792 | -6.64 | +3.14 | -6.64 (rise) | within |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 270.636 | 437.902 | 250.675 | 406.792 | +7.96 | +7.65 | +7.96 (rise) | figure |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.2449 pF) | fresh | fresh | extracted netlists | 1309.683 | 3084.770 | 1332.630 | 3075.230 | -1.72 | +0.31 | -1.72 (rise) | within |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.2449 pF) | eol | EOL | aged netlists | 1346.913 | 3358.265 | 1371.310 | 3349.740 | -1.78 | +0.25 | -1.78 (rise) | within |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.2449 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1537.285 | 3462.676 | 1371.310 | 3349.740 | +12.10 | +3.37 | +12.10 (rise) | figure |
| mux2i_A0 | max_slew_min_load | (5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 668.934 | 1645.829 | 666.700 | 1574.880 | +0.34 | +4.51 | +4.51 (fall) | within |
| mux2i_A0 | max_slew_min_load | (5 ns, 0.0005 pF) | eol | EOL | aged netlists | 752.060 | 1840.180 | 745.055 | 1754.790 | +0.94 | +4.87 | +4.87 (fall) | within |
| mux2i_A0 | max_slew_min_load | (5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 816.194 | 1849.993 | 745.055 | 1754.790 | +9.55 | +5.43 | +9.55 (rise) | figure |
| mux2i_A0 | max_slew_max_load | (5 ns, 0.2449 pF) | fresh | fresh | extracted netlists | 1770.516 | 4344.640 | 1766.520 | 4276.910 | +0.23 | +1.58 | +1.58 (fall) | within |
| mux2i_A0 | max_slew_max_load | (5 ns, 0.2449 pF) | eol | EOL | aged netlists | 1879.024 | 4782.499 | 1870.700 | 4700.260 | +0.44 | +1.75 | +1.75 (fall) | within |
| mux2i_A0 | max_slew_max_load | (5 ns, 0.2449 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 2100.035 | 4878.006 | 1870.700 | 4700.260 | +12.26 | +3.78 | +12.26 (rise) | figure |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 369.607 | 582.509 | 378.264 | 570.604 | -2.29 | +2.09 | -2.29 (rise) | within |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 383.001 | 627.484 | 391.666 | 615.408 | -2.21 | +1.96 | -2.21 (rise) | within |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 443.776 | 655.295 | 391.666 | 615.408 | +13.30 | +6.48 | +13.30 (rise) | figure |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 291.918 | 435.073 | 296.781 | 422.005 | -1.64 | +3.10 | +3.10 (fall) | within |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 304.023 | 468.699 | 308.614 | 455.187 | -1.49 | +2.97 | +2.97 (fall) | within |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 353.233 | 489.874 | 308.614 | 455.187 | +14.46 | +7.62 | +14.46 (rise) | figure |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.2449 pF) | fresh | fresh | extracted netlists | 1381.926 | 3125.264 | 1393.490 | 3121.400 | -0.83 | +0.12 | -0.83 (rise) | within |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.2449 pF) | eol | EOL | aged netlists | 1420.182 | 3401.537 | 1432.120 | 3398.110 | -0.83 | +0.10 | -0.83 (rise) | within |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.2449 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1623.585 | 3508.215 | 1432.120 | 3398.110 | +13.37 | +3.24 | +13.37 (rise) | figure |
| mux2i_S | max_slew_min_load | (5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 840.616 | 1672.744 | 782.639 | 1611.720 | +7.41 | +3.79 | +7.41 (rise) | within |
| mux2i_S | max_slew_min_load | (5 ns, 0.0005 pF) | eol | EOL | aged netlists | 865.795 | 1899.658 | 806.958 | 1825.690 | +7.29 | +4.05 | +7.29 (rise) | within |
| mux2i_S | max_slew_min_load | (5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1012.456 | 1880.280 | 806.958 | 1825.690 | +25.47 | +2.99 | +25.47 (rise) | figure |
| mux2i_S | max_slew_max_load | (5 ns, 0.2449 pF) | fresh | fresh | extracted netlists | 1933.468 | 4364.611 | 1880.660 | 4308.750 | +2.81 | +1.30 | +2.81 (rise) | within |
| mux2i_S | max_slew_max_load | (5 ns, 0.2449 pF) | eol | EOL | aged netlists | 1984.705 | 4833.933 | 1931.740 | 4766.540 | +2.74 | +1.41 | +2.74 (rise) | within |
| mux2i_S | max_slew_max_load | (5 ns, 0.2449 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 2286.123 | 4900.501 | 1931.740 | 4766.540 | +18.35 | +2.81 | +18.35 (rise) | figure |

The fresh and eol cases are an accuracy gate: worst error at most 10 % in magnitude. The fresh_derate case, the fresh library with `ci__ss_100C_1v60.tcl` against ngspice on the aged netlists, is reported as a figure and is not claimed as a bound: set_timing_derate scales cell delays and does not scale slews. Rise and fall name the input edge.

## Aged / fresh, every point above the floor

From the two Liberty files: one panel per table (cell_rise, cell_fall), cells overlaid with their point counts in the legend; the dashed lines are each cell's late derate for that edge, as written to the Tcl.

![aged / fresh per point](derate_ci_ss_100C_1v60_ratios.png)
