# Derates and timed paths, ci__tt_100C_1v80: make paths of 2026-12-21 at commit 796cfa1, on the build of make signoff at commit e94d546

| run | profile | timing corner | derate CSV | derate Tcl | timed paths | fresh Liberty | EOL Liberty |
|---|---|---|---|---|---|---|---|
| make paths of 2026-12-21 at commit 796cfa1, on the build of make signoff at commit e94d546 | ci | tt_100C_1v80 | `build/derate/ci__tt_100C_1v80.csv` | `build/derate/ci__tt_100C_1v80.tcl` | `build/paths/ci__tt_100C_1v80.json` | `build/lib/fresh/tt_100C_1v80.lib` | `build/lib/eol/ci__tt_100C_1v80.lib` |

## Derates per arc and output edge

Ratio: aged / fresh cell delay (cell_rise for the rise edge, cell_fall for the fall edge) at the same (index_1, index_2) pair of both Liberty files, taken where the fresh delay is at least max(2 ps, 10 % of the input slew); below that floor, the number of points and the largest |aged - fresh|. The ratio at the profile's slew and load (0.1 ns, 0.01 pF) is bilinear in both tables. Early derate: min(1, least ratio); late derate: greatest ratio. Every figure of `ci__tt_100C_1v80.csv` agrees with the same function (bondbreak.aging.derate) run again on the two Liberty files at the timed paths' slew and load: the CSV belongs to these libraries and this profile point.

| cell | arc | output edge | least ratio | greatest ratio | ratio at (0.1 ns, 0.01 pF) | points with a ratio | points below the floor | early derate | late derate |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | rise | 1.0435 at (0.05313 ns, 0.001343 pF) | 1.0818 at (0.2823 ns, 0.0005 pF) | 1.0472 | 169 | 0 | 1.000000 | 1.081837 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | 1.0307 at (0.01 ns, 0.0005 pF) | 1.1898 at (0.6507 ns, 0.002201 pF) | 1.0368 | 153 | 16 (worst 26.96 ps) | 1.000000 | 1.189814 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise | 1.0412 at (0.035 ns, 0.003408 pF) | 1.1085 at (1.5 ns, 0.0005 pF) | 1.0630 | 169 | 0 | 1.000000 | 1.108519 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall | 1.0121 at (0.01 ns, 0.02323 pF) | 1.0507 at (0.2823 ns, 0.003408 pF) | 1.0312 | 140 | 29 (worst 5.46 ps) | 1.000000 | 1.050709 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise | 1.0414 at (0.08067 ns, 0.0005 pF) | 1.0620 at (1.5 ns, 0.07234 pF) | 1.0520 | 169 | 0 | 1.000000 | 1.062040 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall | 1.0371 at (0.01 ns, 0.07234 pF) | 1.0921 at (1.5 ns, 0.0005 pF) | 1.0505 | 169 | 0 | 1.000000 | 1.092075 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise | 1.0339 at (0.08067 ns, 0.0005 pF) | 1.0639 at (1.5 ns, 0.0005 pF) | 1.0469 | 169 | 0 | 1.000000 | 1.063870 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall | 1.0376 at (0.01 ns, 0.07234 pF) | 1.0929 at (1.5 ns, 0.0005 pF) | 1.0510 | 169 | 0 | 1.000000 | 1.092901 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise | 1.0414 at (0.08067 ns, 0.0005 pF) | 1.0620 at (1.5 ns, 0.07234 pF) | 1.0520 | 169 | 0 | 1.000000 | 1.062040 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall | 1.0371 at (0.01 ns, 0.07234 pF) | 1.0921 at (1.5 ns, 0.0005 pF) | 1.0505 | 169 | 0 | 1.000000 | 1.092075 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise | 1.0382 at (0.08067 ns, 0.0005 pF) | 1.0623 at (1.5 ns, 0.0005 pF) | 1.0516 | 169 | 0 | 1.000000 | 1.062287 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall | 1.0375 at (0.01 ns, 0.07234 pF) | 1.0928 at (1.5 ns, 0.0005 pF) | 1.0509 | 169 | 0 | 1.000000 | 1.092826 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise | 1.0440 at (0.08067 ns, 0.0005 pF) | 1.0731 at (1.5 ns, 0.0005 pF) | 1.0536 | 169 | 0 | 1.000000 | 1.073053 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall | 1.0365 at (0.1225 ns, 0.07234 pF) | 1.0681 at (0.988 ns, 0.0005 pF) | 1.0450 | 169 | 0 | 1.000000 | 1.068083 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise | 1.0366 at (0.08067 ns, 0.0005 pF) | 1.0773 at (1.5 ns, 0.001734 pF) | 1.0488 | 166 | 3 (worst 11.44 ps) | 1.000000 | 1.077257 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall | 1.0370 at (0.1225 ns, 0.07234 pF) | 1.0689 at (0.988 ns, 0.0005 pF) | 1.0455 | 169 | 0 | 1.000000 | 1.068927 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise | 1.0440 at (0.08067 ns, 0.0005 pF) | 1.0731 at (1.5 ns, 0.0005 pF) | 1.0536 | 169 | 0 | 1.000000 | 1.073053 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall | 1.0365 at (0.1225 ns, 0.07234 pF) | 1.0681 at (0.988 ns, 0.0005 pF) | 1.0450 | 169 | 0 | 1.000000 | 1.068083 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise | 1.0411 at (0.08067 ns, 0.0005 pF) | 1.0770 at (1.5 ns, 0.001146 pF) | 1.0533 | 167 | 2 (worst 11.54 ps) | 1.000000 | 1.076974 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall | 1.0369 at (0.1225 ns, 0.07234 pF) | 1.0688 at (0.988 ns, 0.0005 pF) | 1.0454 | 169 | 0 | 1.000000 | 1.068836 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise | 1.0526 at (0.035 ns, 0.0005 pF) | 1.1157 at (1.5 ns, 0.0005 pF) | 1.0593 | 169 | 0 | 1.000000 | 1.115667 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall | 0.9966 at (1.5 ns, 0.002625 pF) | 1.0206 at (0.01 ns, 0.07234 pF) | 1.0139 | 165 | 4 (worst 2.61 ps) | 0.996551 | 1.020621 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise | 1.0526 at (0.035 ns, 0.0005 pF) | 1.1157 at (1.5 ns, 0.0005 pF) | 1.0593 | 169 | 0 | 1.000000 | 1.115667 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall | 0.9966 at (1.5 ns, 0.002625 pF) | 1.0206 at (0.01 ns, 0.07234 pF) | 1.0140 | 165 | 4 (worst 2.61 ps) | 0.996551 | 1.020628 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise | 1.0526 at (0.035 ns, 0.0005 pF) | 1.1157 at (1.5 ns, 0.0005 pF) | 1.0593 | 169 | 0 | 1.000000 | 1.115667 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall | 0.9966 at (1.5 ns, 0.002625 pF) | 1.0206 at (0.01 ns, 0.07234 pF) | 1.0140 | 165 | 4 (worst 2.61 ps) | 0.996551 | 1.020628 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise | 1.0527 at (0.035 ns, 0.0005 pF) | 1.1156 at (1.5 ns, 0.0005 pF) | 1.0593 | 169 | 0 | 1.000000 | 1.115645 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall | 0.9965 at (1.5 ns, 0.002625 pF) | 1.0206 at (0.01 ns, 0.07234 pF) | 1.0139 | 165 | 4 (worst 2.63 ps) | 0.996457 | 1.020621 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise | 1.0530 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 1.0596 | 169 | 0 | 1.000000 | 1.119783 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall | 1.0100 at (0.01 ns, 0.0005 pF) | 1.0776 at (1.5 ns, 0.001734 pF) | 1.0205 | 166 | 3 (worst 10.92 ps) | 1.000000 | 1.077588 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise | 1.0530 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 1.0596 | 169 | 0 | 1.000000 | 1.119783 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall | 1.0105 at (0.01 ns, 0.0005 pF) | 1.0776 at (1.5 ns, 0.001734 pF) | 1.0206 | 166 | 3 (worst 10.92 ps) | 1.000000 | 1.077588 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise | 1.0530 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 1.0596 | 169 | 0 | 1.000000 | 1.119783 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall | 1.0105 at (0.01 ns, 0.0005 pF) | 1.0776 at (1.5 ns, 0.001734 pF) | 1.0206 | 166 | 3 (worst 10.92 ps) | 1.000000 | 1.077588 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise | 1.0530 at (0.035 ns, 0.0005 pF) | 1.1197 at (0.988 ns, 0.0005 pF) | 1.0596 | 169 | 0 | 1.000000 | 1.119684 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall | 1.0100 at (0.01 ns, 0.0005 pF) | 1.0776 at (1.5 ns, 0.001734 pF) | 1.0205 | 166 | 3 (worst 10.93 ps) | 1.000000 | 1.077647 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise | 1.0459 at (0.1859 ns, 0.003042 pF) | 1.0726 at (1.5 ns, 0.003042 pF) | 1.0539 | 169 | 0 | 1.000000 | 1.072648 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall | 1.0066 at (0.01 ns, 0.0005 pF) | 1.0625 at (1.5 ns, 0.004778 pF) | 1.0159 | 164 | 5 (worst 9.65 ps) | 1.000000 | 1.062477 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise | 1.0434 at (0.1225 ns, 0.001937 pF) | 1.0697 at (1.5 ns, 0.007504 pF) | 1.0514 | 169 | 0 | 1.000000 | 1.069671 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall | 1.0066 at (0.01 ns, 0.0005 pF) | 1.0625 at (1.5 ns, 0.004778 pF) | 1.0159 | 164 | 5 (worst 9.65 ps) | 1.000000 | 1.062477 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise | 1.0459 at (0.1859 ns, 0.003042 pF) | 1.0726 at (1.5 ns, 0.003042 pF) | 1.0539 | 169 | 0 | 1.000000 | 1.072648 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall | 1.0120 at (0.01 ns, 0.0005 pF) | 1.0621 at (1.5 ns, 0.007504 pF) | 1.0185 | 159 | 10 (worst 8.39 ps) | 1.000000 | 1.062128 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise | 1.0458 at (0.1859 ns, 0.003042 pF) | 1.0730 at (0.988 ns, 0.0005 pF) | 1.0539 | 169 | 0 | 1.000000 | 1.072996 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall | 1.0066 at (0.01 ns, 0.0005 pF) | 1.0615 at (1.5 ns, 0.004778 pF) | 1.0159 | 164 | 5 (worst 9.67 ps) | 1.000000 | 1.061532 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise | 1.0432 at (0.1225 ns, 0.001937 pF) | 1.0697 at (1.5 ns, 0.007504 pF) | 1.0513 | 169 | 0 | 1.000000 | 1.069728 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall | 1.0066 at (0.01 ns, 0.0005 pF) | 1.0615 at (1.5 ns, 0.004778 pF) | 1.0159 | 164 | 5 (worst 9.67 ps) | 1.000000 | 1.061532 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise | 1.0458 at (0.1859 ns, 0.003042 pF) | 1.0730 at (0.988 ns, 0.0005 pF) | 1.0539 | 169 | 0 | 1.000000 | 1.072996 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall | 1.0123 at (0.01 ns, 0.0005 pF) | 1.0619 at (1.5 ns, 0.007504 pF) | 1.0186 | 159 | 10 (worst 8.35 ps) | 1.000000 | 1.061939 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise | 1.0443 at (0.08067 ns, 0.0005 pF) | 1.0940 at (1.5 ns, 0.0005 pF) | 1.0494 | 169 | 0 | 1.000000 | 1.094016 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall | 1.0209 at (0.01 ns, 0.1126 pF) | 1.0717 at (1.5 ns, 0.0005 pF) | 1.0295 | 169 | 0 | 1.000000 | 1.071659 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise | 1.0512 at (0.02305 ns, 0.0005 pF) | 1.1100 at (1.5 ns, 0.0005 pF) | 1.0570 | 169 | 0 | 1.000000 | 1.110050 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall | 0.9907 at (1.5 ns, 0.004778 pF) | 1.0168 at (0.01518 ns, 0.1126 pF) | 1.0096 | 164 | 5 (worst 3.55 ps) | 0.990709 | 1.016816 |

Aged points not on the fresh grid: none in any row.

`ci__tt_100C_1v80.tcl` holds 16 set_timing_derate lines on library bondbreak_sky130_fd_sc_hd__tt_100C_1v80 (that of `tt_100C_1v80.lib`): per lib cell and output edge, -late is the greatest late derate and -early the least early derate over the cell's arcs; each equals the value the CSV gives. `set_timing_derate -cell_delay` on a lib cell scales the delay of every timing arc of that cell in OpenSTA: combinational arcs and, of a three-state cell, its three_state_enable and three_state_disable arcs alike; the arcs above are the ones whose ratios set its value.

## The same ageing timed at tt_025C_1v80

The profile's shifts are the mission's, so both corners' EOL libraries carry the same aged netlists and differ only in the corner they are timed at. Per arc and output edge: the aged / fresh ratio at the profile's point (0.1 ns, 0.01 pF) and the late derate here and at tt_025C_1v80 (from `build/derate/ci__tt_025C_1v80.csv`, whose every figure agrees with its two Liberty files at that point), and the difference of the late derates. A dash marks an arc that only one corner holds.

| cell | arc | output edge | ratio at tt_100C_1v80 | ratio at tt_025C_1v80 | late derate at tt_100C_1v80 | late derate at tt_025C_1v80 | tt_100C_1v80 - tt_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall | 1.0505 | 1.0538 | 1.092075 | 1.111562 | -0.019487 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise | 1.0520 | 1.0605 | 1.062040 | 1.093572 | -0.031532 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall | 1.0510 | 1.0541 | 1.092901 | 1.112194 | -0.019293 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise | 1.0469 | 1.0544 | 1.063870 | 1.101587 | -0.037717 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall | 1.0505 | 1.0538 | 1.092075 | 1.111562 | -0.019487 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise | 1.0520 | 1.0605 | 1.062040 | 1.093572 | -0.031532 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall | 1.0509 | 1.0540 | 1.092826 | 1.112051 | -0.019225 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise | 1.0516 | 1.0601 | 1.062287 | 1.099209 | -0.036922 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall | 1.0450 | 1.0504 | 1.068083 | 1.084449 | -0.016366 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise | 1.0536 | 1.0622 | 1.073053 | 1.103343 | -0.030290 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall | 1.0455 | 1.0507 | 1.068927 | 1.085159 | -0.016232 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise | 1.0488 | 1.0565 | 1.077257 | 1.112199 | -0.034942 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall | 1.0450 | 1.0504 | 1.068083 | 1.084449 | -0.016366 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise | 1.0536 | 1.0622 | 1.073053 | 1.103343 | -0.030290 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall | 1.0454 | 1.0507 | 1.068836 | 1.085035 | -0.016199 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise | 1.0533 | 1.0619 | 1.076974 | 1.113820 | -0.036846 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall | 1.0139 | 1.0128 | 1.020621 | 1.028590 | -0.007969 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise | 1.0593 | 1.0650 | 1.115667 | 1.123418 | -0.007751 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall | 1.0140 | 1.0128 | 1.020628 | 1.028590 | -0.007962 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise | 1.0593 | 1.0650 | 1.115667 | 1.123418 | -0.007751 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall | 1.0140 | 1.0128 | 1.020628 | 1.028590 | -0.007962 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise | 1.0593 | 1.0650 | 1.115667 | 1.123418 | -0.007751 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall | 1.0139 | 1.0128 | 1.020621 | 1.028577 | -0.007956 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise | 1.0593 | 1.0650 | 1.115645 | 1.123448 | -0.007803 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall | 1.0205 | 1.0205 | 1.077588 | 1.131871 | -0.054283 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise | 1.0596 | 1.0652 | 1.119783 | 1.137222 | -0.017439 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall | 1.0206 | 1.0205 | 1.077588 | 1.131871 | -0.054283 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise | 1.0596 | 1.0652 | 1.119783 | 1.137222 | -0.017439 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall | 1.0206 | 1.0205 | 1.077588 | 1.131871 | -0.054283 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise | 1.0596 | 1.0652 | 1.119783 | 1.137222 | -0.017439 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall | 1.0205 | 1.0205 | 1.077647 | 1.131952 | -0.054305 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise | 1.0596 | 1.0652 | 1.119684 | 1.137235 | -0.017551 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | 1.0368 | 1.0382 | 1.189814 | 1.217196 | -0.027382 |
| sky130_fd_sc_hd__inv_1 | A->Y | rise | 1.0472 | 1.0515 | 1.081837 | 1.102361 | -0.020524 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall | 1.0312 | 1.0369 | 1.050709 | 1.093896 | -0.043187 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise | 1.0630 | 1.0593 | 1.108519 | 1.119843 | -0.011324 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall | 1.0159 | 1.0163 | 1.062477 | 1.108281 | -0.045804 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise | 1.0539 | 1.0604 | 1.072648 | 1.087589 | -0.014941 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall | 1.0159 | 1.0163 | 1.062477 | 1.108281 | -0.045804 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise | 1.0514 | 1.0588 | 1.069671 | 1.088906 | -0.019235 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall | 1.0185 | 1.0204 | 1.062128 | 1.110990 | -0.048862 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise | 1.0539 | 1.0604 | 1.072648 | 1.087589 | -0.014941 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall | 1.0159 | 1.0162 | 1.061532 | 1.106129 | -0.044597 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise | 1.0539 | 1.0604 | 1.072996 | 1.087975 | -0.014979 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall | 1.0159 | 1.0162 | 1.061532 | 1.106129 | -0.044597 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise | 1.0513 | 1.0588 | 1.069728 | 1.089331 | -0.019603 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall | 1.0186 | 1.0205 | 1.061939 | 1.110856 | -0.048917 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise | 1.0539 | 1.0604 | 1.072996 | 1.087975 | -0.014979 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall | 1.0096 | 1.0086 | 1.016816 | 1.023076 | -0.006260 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise | 1.0570 | 1.0614 | 1.110050 | 1.117626 | -0.007576 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall | 1.0295 | 1.0327 | 1.071659 | 1.084585 | -0.012926 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise | 1.0494 | 1.0559 | 1.094016 | 1.126793 | -0.032777 |

## Timed paths

From `build/paths/ci__tt_100C_1v80.json`: each chain timed by OpenSTA with each library and simulated by ngspice on the matching transistor netlists, at the profile's input slew and load (0.1 ns, 0.01 pF) and at the four corners of the tables (smallest and largest index_1 of the first stage's arc, index_2 of the last stage's arc). Error: (STA - ngspice) / ngspice per input edge; worst: the error of larger magnitude. With the SDF read back, OpenSTA's path delays differ from those below by at most 427.191 ps.

Chains (side inputs held at the constants that sensitise each stage):

- inv6: inv_1 A->Y -> inv_8 A->Y -> inv_1 A->Y -> inv_1 A->Y -> inv_8 A->Y -> inv_1 A->Y; input rise -> output rise, input fall -> output fall
- a2bb2oi_A1_N: a2bb2oi_1 A1_N->Y (A2_N=0 B1=0 B2=1) -> inv_1 A->Y -> a2bb2oi_1 A1_N->Y (A2_N=0 B1=0 B2=1); input rise -> output fall, input fall -> output rise
- a2bb2oi_B1: a2bb2oi_1 B1->Y (A1_N=1 A2_N=0 B2=1) -> inv_1 A->Y -> a2bb2oi_1 B1->Y (A1_N=1 A2_N=0 B2=1); input rise -> output fall, input fall -> output rise
- mux2i_A0: mux2i_2 A0->Y (A1=1 S=0) -> inv_1 A->Y -> mux2i_2 A0->Y (A1=1 S=0); input rise -> output fall, input fall -> output rise
- mux2i_S: mux2i_2 S->Y (A0=0 A1=1) -> inv_1 A->Y -> mux2i_2 S->Y (A0=0 A1=1); input rise -> output fall, input fall -> output rise
- mux2i_S_pos: mux2i_2 S->Y (A0=1 A1=0) -> inv_1 A->Y; input rise -> output fall, input fall -> output rise
- nor3_A: not part of this run (nor3_1 not characterised)
- nor3_C: not part of this run (nor3_1 not characterised)
- ebufn_A: not part of this run (ebufn_2 not characterised)

Gated paths (fresh and eol): 62, of which 0 beyond 10 %; the worst +7.68 % (a2bb2oi_B1, max_slew_min_load, eol, rise input).

| chain | point | slew, load | case | library | ngspice on | STA rise (ps) | STA fall (ps) | ngspice rise (ps) | ngspice fall (ps) | error rise (%) | error fall (%) | worst (%) | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv6 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 475.310 | 460.269 | 465.073 | 455.512 | +2.20 | +1.04 | +2.20 (rise) | within |
| inv6 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 497.085 | 481.185 | 486.976 | 476.551 | +2.08 | +0.97 | +2.08 (rise) | within |
| inv6 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 541.182 | 522.822 | 486.976 | 476.551 | +11.13 | +9.71 | +11.13 (rise) | figure |
| inv6 | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 413.193 | 406.171 | 465.073 | 455.512 | -11.16 | -10.83 | -11.16 (rise) | figure |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 376.051 | 388.497 | 364.763 | 380.352 | +3.09 | +2.14 | +3.09 (rise) | within |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 393.220 | 406.780 | 382.075 | 398.621 | +2.92 | +2.05 | +2.92 (rise) | within |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 426.680 | 441.260 | 382.075 | 398.621 | +11.67 | +10.70 | +11.67 (rise) | figure |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 327.281 | 334.765 | 364.763 | 380.352 | -10.28 | -11.99 | -11.99 (fall) | figure |
| inv6 | min_slew_max_load | (0.01 ns, 0.1877 pF) | fresh | fresh | extracted netlists | 1640.410 | 1057.354 | 1633.050 | 1054.550 | +0.45 | +0.27 | +0.45 (rise) | within |
| inv6 | min_slew_max_load | (0.01 ns, 0.1877 pF) | eol | EOL | aged netlists | 1722.666 | 1098.151 | 1715.550 | 1095.480 | +0.41 | +0.24 | +0.41 (rise) | within |
| inv6 | min_slew_max_load | (0.01 ns, 0.1877 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1931.033 | 1164.854 | 1715.550 | 1095.480 | +12.56 | +6.33 | +12.56 (rise) | figure |
| inv6 | min_slew_max_load | (0.01 ns, 0.1877 pF) | kit | kit's own | extracted netlists | 1319.725 | 1035.464 | 1633.050 | 1054.550 | -19.19 | -1.81 | -19.19 (rise) | figure |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 652.637 | 852.147 | 625.305 | 859.485 | +4.37 | -0.85 | +4.37 (rise) | within |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 706.154 | 904.897 | 676.153 | 912.079 | +4.44 | -0.79 | +4.44 (rise) | within |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 725.011 | 993.185 | 676.153 | 912.079 | +7.23 | +8.89 | +8.89 (fall) | figure |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 623.333 | 682.282 | 625.305 | 859.485 | -0.32 | -20.62 | -20.62 (fall) | figure |
| inv6 | max_slew_max_load | (1.5 ns, 0.1877 pF) | fresh | fresh | extracted netlists | 1916.996 | 1521.004 | 1893.600 | 1533.710 | +1.24 | -0.83 | +1.24 (rise) | within |
| inv6 | max_slew_max_load | (1.5 ns, 0.1877 pF) | eol | EOL | aged netlists | 2035.600 | 1596.269 | 2009.630 | 1608.980 | +1.29 | -0.79 | +1.29 (rise) | within |
| inv6 | max_slew_max_load | (1.5 ns, 0.1877 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 2229.364 | 1716.779 | 2009.630 | 1608.980 | +10.93 | +6.70 | +10.93 (rise) | figure |
| inv6 | max_slew_max_load | (1.5 ns, 0.1877 pF) | kit | kit's own | extracted netlists | 1615.777 | 1382.981 | 1893.600 | 1533.710 | -14.67 | -9.83 | -14.67 (rise) | figure |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 388.379 | 463.167 | 384.270 | 464.728 | +1.07 | -0.34 | +1.07 (rise) | within |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 407.701 | 488.419 | 403.188 | 490.228 | +1.12 | -0.37 | +1.12 (rise) | within |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 428.180 | 517.757 | 403.188 | 490.228 | +6.20 | +5.62 | +6.20 (rise) | figure |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 368.457 | 433.188 | 384.270 | 464.728 | -4.12 | -6.79 | -6.79 (fall) | figure |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 307.907 | 298.890 | 303.241 | 300.431 | +1.54 | -0.51 | +1.54 (rise) | within |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 324.882 | 313.731 | 319.792 | 315.485 | +1.59 | -0.56 | +1.59 (rise) | within |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 339.475 | 334.587 | 319.792 | 315.485 | +6.15 | +6.05 | +6.15 (rise) | figure |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 293.134 | 269.829 | 303.241 | 300.431 | -3.33 | -10.19 | -10.19 (fall) | figure |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.07234 pF) | fresh | fresh | extracted netlists | 591.675 | 1287.382 | 587.127 | 1290.790 | +0.77 | -0.26 | +0.77 (rise) | within |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.07234 pF) | eol | EOL | aged netlists | 617.145 | 1363.692 | 612.220 | 1367.480 | +0.80 | -0.28 | +0.80 (rise) | within |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.07234 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 649.605 | 1441.484 | 612.220 | 1367.480 | +6.11 | +5.41 | +6.11 (rise) | figure |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.07234 pF) | kit | kit's own | extracted netlists | 560.105 | 1261.730 | 587.127 | 1290.790 | -4.60 | -2.25 | -4.60 (rise) | figure |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 410.937 | 594.671 | 405.392 | 594.478 | +1.37 | +0.03 | +1.37 (rise) | within |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 435.124 | 640.714 | 429.126 | 640.703 | +1.40 | +0.00 | +1.40 (rise) | within |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 454.796 | 659.009 | 429.126 | 640.703 | +5.98 | +2.86 | +5.98 (rise) | figure |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 410.529 | 516.002 | 405.392 | 594.478 | +1.27 | -13.20 | -13.20 (fall) | figure |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.07234 pF) | fresh | fresh | extracted netlists | 694.705 | 1582.965 | 689.277 | 1584.050 | +0.79 | -0.07 | +0.79 (rise) | within |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.07234 pF) | eol | EOL | aged netlists | 727.387 | 1690.563 | 721.550 | 1691.840 | +0.81 | -0.08 | +0.81 (rise) | within |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.07234 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 764.926 | 1765.684 | 721.550 | 1691.840 | +6.01 | +4.36 | +6.01 (rise) | figure |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.07234 pF) | kit | kit's own | extracted netlists | 677.504 | 1507.639 | 689.277 | 1584.050 | -1.71 | -4.82 | -4.82 (fall) | figure |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 244.494 | 425.674 | 245.939 | 414.053 | -0.59 | +2.81 | +2.81 (fall) | within |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 249.317 | 451.056 | 251.331 | 438.411 | -0.80 | +2.88 | +2.88 (fall) | within |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 277.593 | 464.704 | 251.331 | 438.411 | +10.45 | +6.00 | +10.45 (rise) | figure |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 221.034 | 422.709 | 245.939 | 414.053 | -10.13 | +2.09 | -10.13 (rise) | figure |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 156.741 | 260.983 | 158.657 | 248.594 | -1.21 | +4.98 | +4.98 (fall) | within |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 160.073 | 276.129 | 162.526 | 262.612 | -1.51 | +5.15 | +5.15 (fall) | within |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 179.233 | 284.714 | 162.526 | 262.612 | +10.28 | +8.42 | +10.28 (rise) | figure |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 138.250 | 261.063 | 158.657 | 248.594 | -12.86 | +5.02 | -12.86 (rise) | figure |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.07234 pF) | fresh | fresh | extracted netlists | 601.841 | 1244.446 | 604.744 | 1236.780 | -0.48 | +0.62 | +0.62 (fall) | within |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.07234 pF) | eol | EOL | aged netlists | 614.874 | 1321.067 | 618.339 | 1312.500 | -0.56 | +0.65 | +0.65 (fall) | within |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.07234 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 677.649 | 1359.541 | 618.339 | 1312.500 | +9.59 | +3.58 | +9.59 (rise) | figure |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.07234 pF) | kit | kit's own | extracted netlists | 539.694 | 1244.814 | 604.744 | 1236.780 | -10.76 | +0.65 | -10.76 (rise) | figure |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 315.673 | 572.936 | 294.405 | 559.382 | +7.22 | +2.42 | +7.22 (rise) | within |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 320.846 | 628.739 | 297.963 | 611.404 | +7.68 | +2.84 | +7.68 (rise) | within |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 360.541 | 625.491 | 297.963 | 611.404 | +21.00 | +2.30 | +21.00 (rise) | figure |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 287.966 | 531.319 | 294.405 | 559.382 | -2.19 | -5.02 | -5.02 (fall) | figure |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.07234 pF) | fresh | fresh | extracted netlists | 761.183 | 1557.105 | 741.177 | 1545.410 | +2.70 | +0.76 | +2.70 (rise) | within |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.07234 pF) | eol | EOL | aged netlists | 776.016 | 1674.317 | 754.422 | 1659.190 | +2.86 | +0.91 | +2.86 (rise) | within |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.07234 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 859.415 | 1701.090 | 754.422 | 1659.190 | +13.92 | +2.53 | +13.92 (rise) | figure |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.07234 pF) | kit | kit's own | extracted netlists | 690.447 | 1514.512 | 741.177 | 1545.410 | -6.84 | -2.00 | -6.84 (rise) | figure |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 208.679 | 332.669 | 216.126 | 327.704 | -3.45 | +1.52 | -3.45 (rise) | within |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 215.112 | 350.838 | 223.204 | 345.859 | -3.63 | +1.44 | -3.63 (rise) | within |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 237.451 | 357.107 | 223.204 | 345.859 | +6.38 | +3.25 | +6.38 (rise) | figure |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 226.209 | 382.783 | 216.126 | 327.704 | +4.67 | +16.81 | +16.81 (fall) | figure |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 146.766 | 236.362 | 153.659 | 231.540 | -4.49 | +2.08 | -4.49 (rise) | within |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 151.673 | 249.633 | 159.225 | 244.718 | -4.74 | +2.01 | -4.74 (rise) | within |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 168.345 | 253.897 | 159.225 | 244.718 | +5.73 | +3.75 | +5.73 (rise) | figure |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 160.196 | 274.668 | 153.659 | 231.540 | +4.25 | +18.63 | +18.63 (fall) | figure |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.1126 pF) | fresh | fresh | extracted netlists | 493.413 | 1008.561 | 505.525 | 1005.220 | -2.40 | +0.33 | -2.40 (rise) | within |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.1126 pF) | eol | EOL | aged netlists | 504.328 | 1067.662 | 517.204 | 1064.280 | -2.49 | +0.32 | -2.49 (rise) | within |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.1126 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 553.140 | 1081.431 | 517.204 | 1064.280 | +6.95 | +1.61 | +6.95 (rise) | figure |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.1126 pF) | kit | kit's own | extracted netlists | 544.876 | 1218.046 | 505.525 | 1005.220 | +7.78 | +21.17 | +21.17 (fall) | figure |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 284.314 | 585.700 | 281.360 | 567.006 | +1.05 | +3.30 | +3.30 (fall) | within |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 300.818 | 628.134 | 297.657 | 607.129 | +1.06 | +3.46 | +3.46 (fall) | within |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 326.991 | 628.535 | 297.657 | 607.129 | +9.85 | +3.53 | +9.85 (rise) | figure |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 317.097 | 624.808 | 281.360 | 567.006 | +12.70 | +10.19 | +12.70 (rise) | figure |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.1126 pF) | fresh | fresh | extracted netlists | 636.493 | 1359.109 | 634.968 | 1341.190 | +0.24 | +1.34 | +1.34 (fall) | within |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.1126 pF) | eol | EOL | aged netlists | 658.788 | 1447.588 | 657.328 | 1427.260 | +0.22 | +1.42 | +1.42 (fall) | within |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.1126 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 717.928 | 1457.365 | 657.328 | 1427.260 | +9.22 | +2.11 | +9.22 (rise) | figure |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.1126 pF) | kit | kit's own | extracted netlists | 703.064 | 1568.475 | 634.968 | 1341.190 | +10.72 | +16.95 | +16.95 (fall) | figure |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 251.104 | 371.705 | 254.918 | 363.265 | -1.50 | +2.32 | +2.32 (fall) | within |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 256.851 | 392.232 | 260.848 | 383.581 | -1.53 | +2.26 | +2.26 (fall) | within |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 285.419 | 399.037 | 260.848 | 383.581 | +9.42 | +4.03 | +9.42 (rise) | figure |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 237.621 | 440.299 | 254.918 | 363.265 | -6.79 | +21.21 | +21.21 (fall) | figure |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 193.660 | 274.004 | 196.335 | 265.308 | -1.36 | +3.28 | +3.28 (fall) | within |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 198.532 | 288.625 | 201.409 | 279.543 | -1.43 | +3.25 | +3.25 (fall) | within |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 221.523 | 294.333 | 201.409 | 279.543 | +9.99 | +5.29 | +9.99 (rise) | figure |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 181.337 | 329.333 | 196.335 | 265.308 | -7.64 | +24.13 | +24.13 (fall) | figure |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.1126 pF) | fresh | fresh | extracted netlists | 540.671 | 1042.192 | 547.956 | 1037.330 | -1.33 | +0.47 | -1.33 (rise) | within |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.1126 pF) | eol | EOL | aged netlists | 551.955 | 1102.552 | 559.512 | 1097.510 | -1.35 | +0.46 | -1.35 (rise) | within |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.1126 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 606.722 | 1117.569 | 559.512 | 1097.510 | +8.44 | +1.83 | +8.44 (rise) | figure |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.1126 pF) | kit | kit's own | extracted netlists | 546.164 | 1269.196 | 547.956 | 1037.330 | -0.33 | +22.35 | +22.35 (fall) | figure |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 342.967 | 595.742 | 322.800 | 575.021 | +6.25 | +3.60 | +6.25 (rise) | within |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 346.390 | 649.975 | 326.309 | 626.473 | +6.15 | +3.75 | +6.15 (rise) | within |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 392.025 | 639.432 | 326.309 | 626.473 | +20.14 | +2.07 | +20.14 (rise) | figure |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 293.562 | 640.328 | 322.800 | 575.021 | -9.06 | +11.36 | +11.36 (fall) | figure |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.1126 pF) | fresh | fresh | extracted netlists | 691.177 | 1365.129 | 674.886 | 1345.700 | +2.41 | +1.44 | +2.41 (rise) | within |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.1126 pF) | eol | EOL | aged netlists | 700.816 | 1465.073 | 684.852 | 1443.020 | +2.33 | +1.53 | +2.33 (rise) | within |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.1126 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 778.555 | 1463.953 | 684.852 | 1443.020 | +13.68 | +1.45 | +13.68 (rise) | figure |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.1126 pF) | kit | kit's own | extracted netlists | 659.624 | 1580.495 | 674.886 | 1345.700 | -2.26 | +17.45 | +17.45 (fall) | figure |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 249.165 | 257.777 | 252.092 | 259.112 | -1.16 | -0.52 | -1.16 (rise) | within |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 261.050 | 267.602 | 263.981 | 269.151 | -1.11 | -0.58 | -1.11 (rise) | within |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 274.335 | 288.384 | 263.981 | 269.151 | +3.92 | +7.15 | +7.15 (fall) | figure |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 281.013 | 246.094 | 252.092 | 259.112 | +11.47 | -5.02 | +11.47 (rise) | figure |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 170.104 | 156.392 | 168.564 | 153.063 | +0.91 | +2.17 | +2.17 (fall) | within |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 179.529 | 161.578 | 177.648 | 158.474 | +1.06 | +1.96 | +1.96 (fall) | within |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 187.972 | 171.916 | 177.648 | 158.474 | +5.81 | +8.48 | +8.48 (fall) | figure |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 195.524 | 158.335 | 168.564 | 153.063 | +15.99 | +3.44 | +15.99 (rise) | figure |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1877 pF) | fresh | fresh | extracted netlists | 853.856 | 1420.863 | 865.152 | 1425.460 | -1.31 | -0.32 | -1.31 (rise) | within |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1877 pF) | eol | EOL | aged netlists | 886.075 | 1490.972 | 897.686 | 1496.030 | -1.29 | -0.34 | -1.29 (rise) | within |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1877 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 927.681 | 1676.402 | 897.686 | 1496.030 | +3.34 | +12.06 | +12.06 (fall) | figure |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1877 pF) | kit | kit's own | extracted netlists | 913.927 | 1147.994 | 865.152 | 1425.460 | +5.64 | -19.47 | -19.47 (fall) | figure |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 285.503 | 487.883 | 283.511 | 480.026 | +0.70 | +1.64 | +1.64 (fall) | within |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 311.439 | 521.865 | 309.074 | 513.540 | +0.77 | +1.62 | +1.62 (fall) | within |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 316.051 | 527.908 | 309.074 | 513.540 | +2.26 | +2.80 | +2.80 (fall) | figure |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 315.502 | 457.353 | 283.511 | 480.026 | +11.28 | -4.72 | +11.28 (rise) | figure |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1877 pF) | fresh | fresh | extracted netlists | 971.865 | 1753.834 | 981.429 | 1753.730 | -0.97 | +0.01 | -0.97 (rise) | within |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1877 pF) | eol | EOL | aged netlists | 1020.187 | 1852.546 | 1030.180 | 1852.480 | -0.97 | +0.00 | -0.97 (rise) | within |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1877 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 1058.582 | 2034.154 | 1030.180 | 1852.480 | +2.76 | +9.81 | +9.81 (fall) | figure |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1877 pF) | kit | kit's own | extracted netlists | 1036.176 | 1449.424 | 981.429 | 1753.730 | +5.58 | -17.35 | -17.35 (fall) | figure |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | fresh | fresh | extracted netlists | 373.784 | 623.357 | 378.937 | 620.255 | -1.36 | +0.50 | -1.36 (rise) | within |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | eol | EOL | aged netlists | 401.829 | 663.858 | 407.372 | 660.594 | -1.36 | +0.49 | -1.36 (rise) | within |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 411.557 | 689.098 | 407.372 | 660.594 | +1.03 | +4.31 | +4.31 (fall) | figure |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | kit | kit's own | extracted netlists | 411.520 | 567.253 | 378.937 | 620.255 | +8.60 | -8.55 | +8.60 (rise) | figure |

The fresh and eol cases are an accuracy gate: worst error at most 10 % in magnitude. The fresh_derate case, the fresh library with `ci__tt_100C_1v80.tcl` against ngspice on the aged netlists, is reported as a figure and is not claimed as a bound: set_timing_derate scales cell delays and does not scale slews. Rise and fall name the input edge.

### The kit's tables on the same chains

The kit case times each chain with the kit's own Liberty of this corner (OpenSTA, the same slews and loads) against the same ngspice run as the fresh case. It gates nothing. Where the kit's tables miss by about as much as ours, the miss is the NLDM model's; where only ours miss, it is ours.

| chain | point | slew, load | ours rise (%) | ours fall (%) | kit rise (%) | kit fall (%) |
|---|---|---|---|---|---|---|
| inv6 | profile | (0.1 ns, 0.01 pF) | +2.20 | +1.04 | -11.16 | -10.83 |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | +3.09 | +2.14 | -10.28 | -11.99 |
| inv6 | min_slew_max_load | (0.01 ns, 0.1877 pF) | +0.45 | +0.27 | -19.19 | -1.81 |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | +4.37 | -0.85 | -0.32 | -20.62 |
| inv6 | max_slew_max_load | (1.5 ns, 0.1877 pF) | +1.24 | -0.83 | -14.67 | -9.83 |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | +1.07 | -0.34 | -4.12 | -6.79 |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | +1.54 | -0.51 | -3.33 | -10.19 |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.07234 pF) | +0.77 | -0.26 | -4.60 | -2.25 |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | +1.37 | +0.03 | +1.27 | -13.20 |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.07234 pF) | +0.79 | -0.07 | -1.71 | -4.82 |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | -0.59 | +2.81 | -10.13 | +2.09 |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | -1.21 | +4.98 | -12.86 | +5.02 |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.07234 pF) | -0.48 | +0.62 | -10.76 | +0.65 |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | +7.22 | +2.42 | -2.19 | -5.02 |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.07234 pF) | +2.70 | +0.76 | -6.84 | -2.00 |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | -3.45 | +1.52 | +4.67 | +16.81 |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | -4.49 | +2.08 | +4.25 | +18.63 |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.1126 pF) | -2.40 | +0.33 | +7.78 | +21.17 |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | +1.05 | +3.30 | +12.70 | +10.19 |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.1126 pF) | +0.24 | +1.34 | +10.72 | +16.95 |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | -1.50 | +2.32 | -6.79 | +21.21 |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | -1.36 | +3.28 | -7.64 | +24.13 |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.1126 pF) | -1.33 | +0.47 | -0.33 | +22.35 |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | +6.25 | +3.60 | -9.06 | +11.36 |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.1126 pF) | +2.41 | +1.44 | -2.26 | +17.45 |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | -1.16 | -0.52 | +11.47 | -5.02 |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | +0.91 | +2.17 | +15.99 | +3.44 |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1877 pF) | -1.31 | -0.32 | +5.64 | -19.47 |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | +0.70 | +1.64 | +11.28 | -4.72 |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1877 pF) | -0.97 | +0.01 | +5.58 | -17.35 |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | -1.36 | +0.50 | +8.60 | -8.55 |

## Aged / fresh, every point above the floor

From the two Liberty files: one panel per table (cell_rise, cell_fall), cells overlaid with their point counts in the legend; the dashed lines are each cell's late derate for that edge, as written to the Tcl.

![aged / fresh per point](derate_ci_tt_100C_1v80_ratios.png)
