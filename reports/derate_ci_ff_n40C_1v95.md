# Derates and timed paths, ci__ff_n40C_1v95: make left-out-corners of 2026-12-20 at commit 6d2d433

| run | profile | timing corner | derate CSV | derate Tcl | timed paths | fresh Liberty | EOL Liberty |
|---|---|---|---|---|---|---|---|
| make left-out-corners of 2026-12-20 at commit 6d2d433 | ci | ff_n40C_1v95 | `build/corners/derate/ci__ff_n40C_1v95.csv` | `build/corners/derate/ci__ff_n40C_1v95.tcl` | `build/corners/paths/ci__ff_n40C_1v95.json` | `build/corners/lib/fresh/ff_n40C_1v95.lib` | `build/corners/lib/eol/ci__ff_n40C_1v95.lib` |

## Derates per arc and output edge

Ratio: aged / fresh cell delay (cell_rise for the rise edge, cell_fall for the fall edge) at the same (index_1, index_2) pair of both Liberty files, taken where the fresh delay is at least max(2 ps, 10 % of the input slew); below that floor, the number of points and the largest |aged - fresh|. The ratio at the profile's slew and load (0.1 ns, 0.01 pF) is bilinear in both tables. Early derate: min(1, least ratio); late derate: greatest ratio. Every figure of `ci__ff_n40C_1v95.csv` agrees with the same function (bondbreak.aging.derate) run again on the two Liberty files at the timed paths' slew and load: the CSV belongs to these libraries and this profile point.

| cell | arc | output edge | least ratio | greatest ratio | ratio at (0.1 ns, 0.01 pF) | points with a ratio | points below the floor | early derate | late derate |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | rise | 1.0349 at (1.5 ns, 0.0005 pF) | 1.0745 at (0.2823 ns, 0.0005 pF) | 1.0413 | 210 | 0 | 1.000000 | 1.074455 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | 1.0273 at (0.01 ns, 0.006516 pF) | 1.2283 at (1.351 ns, 0.0182 pF) | 1.0458 | 160 | 50 (worst 33.92 ps) | 1.000000 | 1.228260 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise | 1.0362 at (0.02305 ns, 0.0005 pF) | 1.0859 at (0.2823 ns, 0.0005 pF) | 1.0601 | 270 | 0 | 1.000000 | 1.085880 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall | 1.0108 at (0.01 ns, 0.03613 pF) | 1.0823 at (0.6507 ns, 0.0698 pF) | 1.0544 | 164 | 106 (worst 10.53 ps) | 1.000000 | 1.082315 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise | 1.0411 at (0.05313 ns, 0.0005 pF) | 1.1089 at (0.988 ns, 0.001199 pF) | 1.0491 | 160 | 9 (worst 16.51 ps) | 1.000000 | 1.108861 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall | 1.0311 at (0.01 ns, 0.09522 pF) | 1.0908 at (0.988 ns, 0.0005 pF) | 1.0465 | 169 | 0 | 1.000000 | 1.090759 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise | 1.0336 at (0.035 ns, 0.0005 pF) | 1.1038 at (0.988 ns, 0.004455 pF) | 1.0444 | 156 | 13 (worst 15.65 ps) | 1.000000 | 1.103750 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall | 1.0315 at (0.01 ns, 0.09522 pF) | 1.0917 at (0.988 ns, 0.0005 pF) | 1.0470 | 169 | 0 | 1.000000 | 1.091684 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise | 1.0411 at (0.05313 ns, 0.0005 pF) | 1.1089 at (0.988 ns, 0.001199 pF) | 1.0491 | 160 | 9 (worst 16.51 ps) | 1.000000 | 1.108861 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall | 1.0311 at (0.01 ns, 0.09522 pF) | 1.0908 at (0.988 ns, 0.0005 pF) | 1.0465 | 169 | 0 | 1.000000 | 1.090759 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise | 1.0389 at (0.05313 ns, 0.0005 pF) | 1.1080 at (1.5 ns, 0.01069 pF) | 1.0490 | 158 | 11 (worst 15.60 ps) | 1.000000 | 1.107958 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall | 1.0315 at (0.01 ns, 0.09522 pF) | 1.0914 at (0.988 ns, 0.0005 pF) | 1.0469 | 169 | 0 | 1.000000 | 1.091441 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise | 1.0428 at (0.035 ns, 0.0005 pF) | 1.1128 at (1.5 ns, 0.01069 pF) | 1.0504 | 158 | 11 (worst 15.77 ps) | 1.000000 | 1.112794 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall | 1.0312 at (0.1225 ns, 0.09522 pF) | 1.0638 at (0.988 ns, 0.0007744 pF) | 1.0405 | 169 | 0 | 1.000000 | 1.063762 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise | 1.0356 at (0.035 ns, 0.0005 pF) | 1.1076 at (1.5 ns, 0.01655 pF) | 1.0461 | 155 | 14 (worst 14.92 ps) | 1.000000 | 1.107593 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall | 1.0316 at (0.1225 ns, 0.09522 pF) | 1.0648 at (0.988 ns, 0.0005 pF) | 1.0409 | 169 | 0 | 1.000000 | 1.064772 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise | 1.0428 at (0.035 ns, 0.0005 pF) | 1.1128 at (1.5 ns, 0.01069 pF) | 1.0504 | 158 | 11 (worst 15.77 ps) | 1.000000 | 1.112794 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall | 1.0312 at (0.1225 ns, 0.09522 pF) | 1.0638 at (0.988 ns, 0.0007744 pF) | 1.0405 | 169 | 0 | 1.000000 | 1.063762 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise | 1.0411 at (0.035 ns, 0.0005 pF) | 1.1108 at (0.988 ns, 0.004455 pF) | 1.0505 | 156 | 13 (worst 17.43 ps) | 1.000000 | 1.110827 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall | 1.0315 at (0.1225 ns, 0.09522 pF) | 1.0646 at (0.988 ns, 0.0005 pF) | 1.0409 | 169 | 0 | 1.000000 | 1.064630 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise | 1.0447 at (0.02305 ns, 0.0005 pF) | 1.1052 at (0.988 ns, 0.0005 pF) | 1.0519 | 169 | 0 | 1.000000 | 1.105182 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall | 1.0041 at (0.01 ns, 0.0005 pF) | 1.0309 at (0.988 ns, 0.0069 pF) | 1.0100 | 151 | 18 (worst 4.67 ps) | 1.000000 | 1.030914 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise | 1.0447 at (0.02305 ns, 0.0005 pF) | 1.1052 at (0.988 ns, 0.0005 pF) | 1.0519 | 169 | 0 | 1.000000 | 1.105182 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall | 1.0044 at (0.01 ns, 0.0005 pF) | 1.0309 at (0.988 ns, 0.0069 pF) | 1.0101 | 151 | 18 (worst 4.67 ps) | 1.000000 | 1.030914 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise | 1.0447 at (0.02305 ns, 0.0005 pF) | 1.1052 at (0.988 ns, 0.0005 pF) | 1.0519 | 169 | 0 | 1.000000 | 1.105182 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall | 1.0044 at (0.01 ns, 0.0005 pF) | 1.0309 at (0.988 ns, 0.0069 pF) | 1.0101 | 151 | 18 (worst 4.67 ps) | 1.000000 | 1.030914 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise | 1.0447 at (0.02305 ns, 0.0005 pF) | 1.1051 at (0.988 ns, 0.0005 pF) | 1.0519 | 169 | 0 | 1.000000 | 1.105145 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall | 1.0041 at (0.01 ns, 0.0005 pF) | 1.0309 at (0.988 ns, 0.0069 pF) | 1.0100 | 151 | 18 (worst 4.67 ps) | 1.000000 | 1.030879 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise | 1.0447 at (0.01 ns, 0.0005 pF) | 1.1091 at (0.6507 ns, 0.0005 pF) | 1.0522 | 169 | 0 | 1.000000 | 1.109104 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall | 1.0095 at (0.01 ns, 0.0005 pF) | 1.1259 at (0.6507 ns, 0.002877 pF) | 1.0207 | 151 | 18 (worst 19.84 ps) | 1.000000 | 1.125898 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise | 1.0447 at (0.01 ns, 0.0005 pF) | 1.1091 at (0.6507 ns, 0.0005 pF) | 1.0522 | 169 | 0 | 1.000000 | 1.109104 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall | 1.0099 at (0.01 ns, 0.0005 pF) | 1.1259 at (0.6507 ns, 0.002877 pF) | 1.0207 | 151 | 18 (worst 19.84 ps) | 1.000000 | 1.125898 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise | 1.0447 at (0.01 ns, 0.0005 pF) | 1.1091 at (0.6507 ns, 0.0005 pF) | 1.0522 | 169 | 0 | 1.000000 | 1.109104 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall | 1.0099 at (0.01 ns, 0.0005 pF) | 1.1259 at (0.6507 ns, 0.002877 pF) | 1.0207 | 151 | 18 (worst 19.84 ps) | 1.000000 | 1.125898 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise | 1.0447 at (0.01 ns, 0.0005 pF) | 1.1091 at (0.6507 ns, 0.0005 pF) | 1.0522 | 169 | 0 | 1.000000 | 1.109098 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall | 1.0095 at (0.01 ns, 0.0005 pF) | 1.1259 at (0.6507 ns, 0.002877 pF) | 1.0207 | 151 | 18 (worst 19.84 ps) | 1.000000 | 1.125908 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise | 1.0413 at (0.1225 ns, 0.0005 pF) | 1.0643 at (0.988 ns, 0.002065 pF) | 1.0472 | 169 | 0 | 1.000000 | 1.064255 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall | 1.0052 at (0.01 ns, 0.0005 pF) | 1.1018 at (0.6507 ns, 0.005317 pF) | 1.0193 | 148 | 21 (worst 16.44 ps) | 1.000000 | 1.101804 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise | 1.0388 at (0.08067 ns, 0.0005 pF) | 1.0629 at (1.5 ns, 0.01369 pF) | 1.0455 | 169 | 0 | 1.000000 | 1.062937 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall | 1.0052 at (0.01 ns, 0.0005 pF) | 1.1018 at (0.6507 ns, 0.005317 pF) | 1.0193 | 148 | 21 (worst 16.44 ps) | 1.000000 | 1.101804 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise | 1.0413 at (0.1225 ns, 0.0005 pF) | 1.0643 at (0.988 ns, 0.002065 pF) | 1.0472 | 169 | 0 | 1.000000 | 1.064255 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall | 1.0107 at (0.01 ns, 0.0008023 pF) | 1.1037 at (0.6507 ns, 0.008532 pF) | 1.0241 | 141 | 28 (worst 15.60 ps) | 1.000000 | 1.103686 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise | 1.0408 at (0.1225 ns, 0.0005 pF) | 1.0645 at (0.988 ns, 0.002065 pF) | 1.0472 | 169 | 0 | 1.000000 | 1.064486 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall | 1.0050 at (0.01 ns, 0.0005 pF) | 1.0998 at (0.6507 ns, 0.005317 pF) | 1.0191 | 148 | 21 (worst 16.38 ps) | 1.000000 | 1.099766 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise | 1.0386 at (0.08067 ns, 0.0005 pF) | 1.0631 at (0.988 ns, 0.005317 pF) | 1.0455 | 169 | 0 | 1.000000 | 1.063125 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall | 1.0050 at (0.01 ns, 0.0005 pF) | 1.0998 at (0.6507 ns, 0.005317 pF) | 1.0191 | 148 | 21 (worst 16.38 ps) | 1.000000 | 1.099766 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise | 1.0408 at (0.1225 ns, 0.0005 pF) | 1.0645 at (0.988 ns, 0.002065 pF) | 1.0472 | 169 | 0 | 1.000000 | 1.064486 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall | 1.0107 at (0.01 ns, 0.0005 pF) | 1.1038 at (0.2823 ns, 0.0005 pF) | 1.0241 | 141 | 28 (worst 15.57 ps) | 1.000000 | 1.103793 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise | 1.0397 at (0.035 ns, 0.0005 pF) | 1.1397 at (1.5 ns, 0.01369 pF) | 1.0473 | 162 | 7 (worst 23.58 ps) | 1.000000 | 1.139733 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall | 1.0176 at (0.01 ns, 0.1456 pF) | 1.0656 at (0.988 ns, 0.0005 pF) | 1.0284 | 169 | 0 | 1.000000 | 1.065551 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise | 1.0434 at (0.01 ns, 0.0005 pF) | 1.0978 at (0.988 ns, 0.0005 pF) | 1.0502 | 169 | 0 | 1.000000 | 1.097800 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall | 1.0027 at (0.01 ns, 0.0005 pF) | 1.0241 at (0.988 ns, 0.01369 pF) | 1.0075 | 148 | 21 (worst 3.51 ps) | 1.000000 | 1.024055 |

Aged points not on the fresh grid: sky130_fd_sc_hd__mux2i_2 A0->Y rise: 13; sky130_fd_sc_hd__mux2i_2 A0->Y fall: 13; sky130_fd_sc_hd__mux2i_2 A0->Y[!A1&!S] rise: 13; sky130_fd_sc_hd__mux2i_2 A0->Y[!A1&!S] fall: 13; sky130_fd_sc_hd__mux2i_2 A0->Y[A1&!S] rise: 13; sky130_fd_sc_hd__mux2i_2 A0->Y[A1&!S] fall: 13; sky130_fd_sc_hd__mux2i_2 A1->Y rise: 13; sky130_fd_sc_hd__mux2i_2 A1->Y fall: 13; sky130_fd_sc_hd__mux2i_2 A1->Y[!A0&S] rise: 13; sky130_fd_sc_hd__mux2i_2 A1->Y[!A0&S] fall: 13; sky130_fd_sc_hd__mux2i_2 A1->Y[A0&S] rise: 13; sky130_fd_sc_hd__mux2i_2 A1->Y[A0&S] fall: 13.

`ci__ff_n40C_1v95.tcl` holds 16 set_timing_derate lines on library bondbreak_sky130_fd_sc_hd__ff_n40C_1v95 (that of `ff_n40C_1v95.lib`): per lib cell and output edge, -late is the greatest late derate and -early the least early derate over the cell's arcs; each equals the value the CSV gives. `set_timing_derate -cell_delay` on a lib cell scales the delay of every timing arc of that cell in OpenSTA: combinational arcs and, of a three-state cell, its three_state_enable and three_state_disable arcs alike; the arcs above are the ones whose ratios set its value.

## Timed paths

From `build/corners/paths/ci__ff_n40C_1v95.json`: each chain timed by OpenSTA with each library and simulated by ngspice on the matching transistor netlists, at the profile's input slew and load (0.1 ns, 0.01 pF) and at the four corners of the tables (smallest and largest index_1 of the first stage's arc, index_2 of the last stage's arc). Error: (STA - ngspice) / ngspice per input edge; worst: the error of larger magnitude. With the SDF read back, OpenSTA's path delays differ from those below by at most 569.055 ps.

Chains (side inputs held at the constants that sensitise each stage):

- inv6: inv_1 A->Y -> inv_8 A->Y -> inv_1 A->Y -> inv_1 A->Y -> inv_8 A->Y -> inv_1 A->Y; input rise -> output rise, input fall -> output fall
- a2bb2oi_A1_N: a2bb2oi_1 A1_N->Y (A2_N=0 B1=0 B2=1) -> inv_1 A->Y -> a2bb2oi_1 A1_N->Y (A2_N=0 B1=0 B2=1); input rise -> output fall, input fall -> output rise
- a2bb2oi_B1: a2bb2oi_1 B1->Y (A1_N=1 A2_N=0 B2=1) -> inv_1 A->Y -> a2bb2oi_1 B1->Y (A1_N=1 A2_N=0 B2=1); input rise -> output fall, input fall -> output rise
- mux2i_A0: mux2i_2 A0->Y (A1=1 S=0) -> inv_1 A->Y -> mux2i_2 A0->Y (A1=1 S=0); input rise -> output fall, input fall -> output rise
- mux2i_S: mux2i_2 S->Y (A0=0 A1=1) -> inv_1 A->Y -> mux2i_2 S->Y (A0=0 A1=1); input rise -> output fall, input fall -> output rise
- nor3_A: not part of this run (nor3_1 not characterised)
- nor3_C: not part of this run (nor3_1 not characterised)
- ebufn_A: not part of this run (ebufn_2 not characterised)

Gated paths (fresh and eol): 50, of which 2 beyond 10 %; the worst +13.12 % (a2bb2oi_B1, max_slew_min_load, eol, rise input).

| chain | point | slew, load | case | library | ngspice on | STA rise (ps) | STA fall (ps) | ngspice rise (ps) | ngspice fall (ps) | error rise (%) | error fall (%) | worst (%) | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv6 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 386.352 | 363.505 | 382.360 | 365.518 | +1.04 | -0.55 | +1.04 (rise) | within |
| inv6 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 401.775 | 378.116 | 397.796 | 380.271 | +1.00 | -0.57 | +1.00 (rise) | within |
| inv6 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 452.678 | 425.499 | 397.796 | 380.271 | +13.80 | +11.89 | +13.80 (rise) | figure |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 290.109 | 305.375 | 287.301 | 305.277 | +0.98 | +0.03 | +0.98 (rise) | within |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 301.527 | 317.846 | 298.952 | 317.772 | +0.86 | +0.02 | +0.86 (rise) | within |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 339.315 | 357.651 | 298.952 | 317.772 | +13.50 | +12.55 | +13.50 (rise) | figure |
| inv6 | min_slew_max_load | (0.01 ns, 0.2371 pF) | fresh | fresh | extracted netlists | 1855.513 | 844.611 | 1854.950 | 847.725 | +0.03 | -0.37 | -0.37 (fall) | within |
| inv6 | min_slew_max_load | (0.01 ns, 0.2371 pF) | eol | EOL | aged netlists | 1930.584 | 872.008 | 1930.410 | 875.246 | +0.01 | -0.37 | -0.37 (fall) | within |
| inv6 | min_slew_max_load | (0.01 ns, 0.2371 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 2262.039 | 937.036 | 1930.410 | 875.246 | +17.18 | +7.06 | +17.18 (rise) | figure |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 428.814 | 758.550 | 411.849 | 779.019 | +4.12 | -2.63 | +4.12 (rise) | within |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 477.795 | 805.059 | 458.403 | 825.256 | +4.23 | -2.45 | +4.23 (rise) | within |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 489.035 | 917.046 | 458.403 | 825.256 | +6.68 | +11.12 | +11.12 (fall) | figure |
| inv6 | max_slew_max_load | (1.5 ns, 0.2371 pF) | fresh | fresh | extracted netlists | 1994.218 | 1297.788 | 1979.500 | 1321.480 | +0.74 | -1.79 | -1.79 (fall) | within |
| inv6 | max_slew_max_load | (1.5 ns, 0.2371 pF) | eol | EOL | aged netlists | 2106.853 | 1359.222 | 2089.860 | 1382.740 | +0.81 | -1.70 | -1.70 (fall) | within |
| inv6 | max_slew_max_load | (1.5 ns, 0.2371 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 2411.759 | 1496.432 | 2089.860 | 1382.740 | +15.40 | +8.22 | +15.40 (rise) | figure |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 289.312 | 387.766 | 286.025 | 387.742 | +1.15 | +0.01 | +1.15 (rise) | within |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 303.121 | 406.858 | 299.443 | 406.944 | +1.23 | -0.02 | +1.23 (rise) | within |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 322.692 | 438.281 | 299.443 | 406.944 | +7.76 | +7.70 | +7.76 (rise) | figure |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 233.149 | 234.205 | 229.427 | 233.959 | +1.62 | +0.11 | +1.62 (rise) | within |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 245.259 | 244.672 | 241.139 | 244.530 | +1.71 | +0.06 | +1.71 (rise) | within |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 259.719 | 266.978 | 241.139 | 244.530 | +7.71 | +9.18 | +9.18 (fall) | figure |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.09522 pF) | fresh | fresh | extracted netlists | 472.342 | 1409.620 | 468.769 | 1412.660 | +0.76 | -0.22 | +0.76 (rise) | within |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.09522 pF) | eol | EOL | aged netlists | 490.203 | 1483.521 | 486.229 | 1486.570 | +0.82 | -0.21 | +0.82 (rise) | within |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.09522 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 529.029 | 1574.972 | 486.229 | 1486.570 | +8.80 | +5.95 | +8.80 (rise) | figure |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 214.587 | 575.325 | 210.639 | 574.503 | +1.87 | +0.14 | +1.87 (rise) | within |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 235.449 | 619.337 | 231.015 | 618.464 | +1.92 | +0.14 | +1.92 (rise) | within |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 239.058 | 652.120 | 231.015 | 618.464 | +3.48 | +5.44 | +5.44 (fall) | figure |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.09522 pF) | fresh | fresh | extracted netlists | 453.786 | 1751.245 | 449.964 | 1752.660 | +0.85 | -0.08 | +0.85 (rise) | within |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.09522 pF) | eol | EOL | aged netlists | 480.396 | 1858.596 | 476.103 | 1859.940 | +0.90 | -0.07 | +0.90 (rise) | within |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.09522 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 508.374 | 1960.676 | 476.103 | 1859.940 | +6.78 | +5.42 | +6.78 (rise) | figure |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 161.145 | 362.135 | 161.606 | 353.557 | -0.29 | +2.43 | +2.43 (fall) | within |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 163.998 | 381.328 | 164.689 | 372.153 | -0.42 | +2.47 | +2.47 (fall) | within |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 184.397 | 406.308 | 164.689 | 372.153 | +11.97 | +9.18 | +11.97 (rise) | figure |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 100.595 | 209.060 | 101.815 | 199.814 | -1.20 | +4.63 | +4.63 (fall) | within |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 102.630 | 219.795 | 104.046 | 209.856 | -1.36 | +4.74 | +4.74 (fall) | within |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 116.654 | 233.960 | 104.046 | 209.856 | +12.12 | +11.49 | +12.12 (rise) | figure |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.09522 pF) | fresh | fresh | extracted netlists | 440.087 | 1381.932 | 442.928 | 1375.950 | -0.64 | +0.43 | -0.64 (rise) | within |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.09522 pF) | eol | EOL | aged netlists | 448.235 | 1455.787 | 451.258 | 1449.410 | -0.67 | +0.44 | -0.67 (rise) | within |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.09522 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 494.440 | 1554.506 | 451.258 | 1449.410 | +9.57 | +7.25 | +9.57 (rise) | figure |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 142.639 | 563.407 | 126.482 | 557.089 | +12.77 | +1.13 | +12.77 (rise) | **beyond** |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 147.788 | 616.712 | 130.651 | 607.519 | +13.12 | +1.51 | +13.12 (rise) | **beyond** |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 168.805 | 632.873 | 130.651 | 607.519 | +29.20 | +4.17 | +29.20 (rise) | figure |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.09522 pF) | fresh | fresh | extracted netlists | 483.590 | 1736.406 | 468.245 | 1731.820 | +3.28 | +0.26 | +3.28 (rise) | within |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.09522 pF) | eol | EOL | aged netlists | 494.764 | 1852.734 | 478.472 | 1845.840 | +3.41 | +0.37 | +3.41 (rise) | within |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.09522 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 548.214 | 1953.563 | 478.472 | 1845.840 | +14.58 | +5.84 | +14.58 (rise) | figure |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 148.922 | 281.615 | 150.553 | 273.717 | -1.08 | +2.89 | +2.89 (fall) | within |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 153.803 | 295.386 | 155.568 | 287.233 | -1.13 | +2.84 | +2.84 (fall) | within |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 175.307 | 309.699 | 155.568 | 287.233 | +12.69 | +7.82 | +12.69 (rise) | figure |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 103.614 | 189.709 | 105.818 | 182.611 | -2.08 | +3.89 | +3.89 (fall) | within |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 106.863 | 199.386 | 109.303 | 192.002 | -2.23 | +3.85 | +3.85 (fall) | within |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 123.076 | 208.269 | 109.303 | 192.002 | +12.60 | +8.47 | +12.60 (rise) | figure |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.1456 pF) | fresh | fresh | extracted netlists | 366.349 | 1092.661 | 371.626 | 1086.770 | -1.42 | +0.54 | -1.42 (rise) | within |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.1456 pF) | eol | EOL | aged netlists | 373.468 | 1148.435 | 378.958 | 1142.340 | -1.45 | +0.53 | -1.45 (rise) | within |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.1456 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 422.524 | 1204.942 | 378.958 | 1142.340 | +11.50 | +5.48 | +11.50 (rise) | figure |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 109.308 | 552.682 | 109.214 | 540.014 | +0.09 | +2.35 | +2.35 (fall) | within |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 124.623 | 589.773 | 125.103 | 574.965 | -0.38 | +2.58 | +2.58 (fall) | within |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 135.660 | 608.661 | 125.103 | 574.965 | +8.44 | +5.86 | +8.44 (rise) | figure |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.1456 pF) | fresh | fresh | extracted netlists | 378.380 | 1456.507 | 376.678 | 1444.460 | +0.45 | +0.83 | +0.83 (fall) | within |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.1456 pF) | eol | EOL | aged netlists | 397.204 | 1539.866 | 396.290 | 1525.720 | +0.23 | +0.93 | +0.93 (fall) | within |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.1456 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 442.331 | 1606.297 | 396.290 | 1525.720 | +11.62 | +5.28 | +11.62 (rise) | figure |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 180.930 | 310.617 | 181.538 | 301.214 | -0.33 | +3.12 | +3.12 (fall) | within |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 184.719 | 325.849 | 185.214 | 316.293 | -0.27 | +3.02 | +3.02 (fall) | within |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 212.737 | 341.531 | 185.214 | 316.293 | +14.86 | +7.98 | +14.86 (rise) | figure |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 138.719 | 217.873 | 138.088 | 208.396 | +0.46 | +4.55 | +4.55 (fall) | within |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 141.966 | 228.063 | 141.189 | 218.246 | +0.55 | +4.50 | +4.50 (fall) | within |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 164.472 | 239.167 | 141.189 | 218.246 | +16.49 | +9.59 | +16.49 (rise) | figure |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.1456 pF) | fresh | fresh | extracted netlists | 401.501 | 1116.168 | 405.356 | 1109.590 | -0.95 | +0.59 | -0.95 (rise) | within |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.1456 pF) | eol | EOL | aged netlists | 408.755 | 1172.320 | 412.512 | 1165.620 | -0.91 | +0.57 | -0.91 (rise) | within |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.1456 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 463.973 | 1230.699 | 412.512 | 1165.620 | +12.48 | +5.58 | +12.48 (rise) | figure |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 164.293 | 578.181 | 150.942 | 563.210 | +8.85 | +2.66 | +8.85 (rise) | within |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 167.594 | 629.095 | 154.448 | 611.714 | +8.51 | +2.84 | +8.51 (rise) | within |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 198.158 | 636.469 | 154.448 | 611.714 | +28.30 | +4.05 | +28.30 (rise) | figure |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.1456 pF) | fresh | fresh | extracted netlists | 428.856 | 1477.617 | 418.633 | 1463.470 | +2.44 | +0.97 | +2.44 (rise) | within |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.1456 pF) | eol | EOL | aged netlists | 435.956 | 1574.409 | 426.118 | 1558.160 | +2.31 | +1.04 | +2.31 (rise) | within |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.1456 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 499.689 | 1629.261 | 426.118 | 1558.160 | +17.27 | +4.56 | +17.27 (rise) | figure |

The fresh and eol cases are an accuracy gate: worst error at most 10 % in magnitude. The fresh_derate case, the fresh library with `ci__ff_n40C_1v95.tcl` against ngspice on the aged netlists, is reported as a figure and is not claimed as a bound: set_timing_derate scales cell delays and does not scale slews. Rise and fall name the input edge.

## Aged / fresh, every point above the floor

From the two Liberty files: one panel per table (cell_rise, cell_fall), cells overlaid with their point counts in the legend; the dashed lines are each cell's late derate for that edge, as written to the Tcl.

![aged / fresh per point](derate_ci_ff_n40C_1v95_ratios.png)
