# Derates and timed paths, ci__tt_025C_1v80: make paths of 2026-12-21 at commit 796cfa1, on the build of make signoff at commit e94d546

| run | profile | timing corner | derate CSV | derate Tcl | timed paths | fresh Liberty | EOL Liberty |
|---|---|---|---|---|---|---|---|
| make paths of 2026-12-21 at commit 796cfa1, on the build of make signoff at commit e94d546 | ci | tt_025C_1v80 | `build/derate/ci__tt_025C_1v80.csv` | `build/derate/ci__tt_025C_1v80.tcl` | `build/paths/ci__tt_025C_1v80.json` | `build/lib/fresh/tt_025C_1v80.lib` | `build/lib/eol/ci__tt_025C_1v80.lib` |

## Derates per arc and output edge

Ratio: aged / fresh cell delay (cell_rise for the rise edge, cell_fall for the fall edge) at the same (index_1, index_2) pair of both Liberty files, taken where the fresh delay is at least max(2 ps, 10 % of the input slew); below that floor, the number of points and the largest |aged - fresh|. The ratio at the profile's slew and load (0.1 ns, 0.01 pF) is bilinear in both tables. Early derate: min(1, least ratio); late derate: greatest ratio. Every figure of `ci__tt_025C_1v80.csv` agrees with the same function (bondbreak.aging.derate) run again on the two Liberty files at the timed paths' slew and load: the CSV belongs to these libraries and this profile point.

| cell | arc | output edge | least ratio | greatest ratio | ratio at (0.1 ns, 0.01 pF) | points with a ratio | points below the floor | early derate | late derate |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | rise | 1.0458 at (0.05313 ns, 0.0008171 pF) | 1.1024 at (0.6507 ns, 0.0005 pF) | 1.0515 | 169 | 0 | 1.000000 | 1.102361 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | 1.0315 at (0.01 ns, 0.0005 pF) | 1.2172 at (0.4286 ns, 0.001335 pF) | 1.0382 | 152 | 17 (worst 35.79 ps) | 1.000000 | 1.217196 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise | 1.0424 at (0.035 ns, 0.0005 pF) | 1.1198 at (0.988 ns, 0.0005 pF) | 1.0593 | 182 | 0 | 1.000000 | 1.119843 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall | 1.0124 at (0.01 ns, 0.02275 pF) | 1.0939 at (0.2823 ns, 0.003373 pF) | 1.0369 | 145 | 37 (worst 12.15 ps) | 1.000000 | 1.093896 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise | 1.0482 at (0.1225 ns, 0.0005 pF) | 1.0936 at (1.5 ns, 0.0005 pF) | 1.0605 | 169 | 0 | 1.000000 | 1.093572 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall | 1.0414 at (0.01518 ns, 0.06959 pF) | 1.1116 at (1.5 ns, 0.0005 pF) | 1.0538 | 169 | 0 | 1.000000 | 1.111562 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise | 1.0392 at (0.08067 ns, 0.0005 pF) | 1.1016 at (1.5 ns, 0.0005 pF) | 1.0544 | 169 | 0 | 1.000000 | 1.101587 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall | 1.0417 at (0.01518 ns, 0.06959 pF) | 1.1122 at (1.5 ns, 0.0005 pF) | 1.0541 | 169 | 0 | 1.000000 | 1.112194 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise | 1.0482 at (0.1225 ns, 0.0005 pF) | 1.0936 at (1.5 ns, 0.0005 pF) | 1.0605 | 169 | 0 | 1.000000 | 1.093572 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall | 1.0414 at (0.01518 ns, 0.06959 pF) | 1.1116 at (1.5 ns, 0.0005 pF) | 1.0538 | 169 | 0 | 1.000000 | 1.111562 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise | 1.0450 at (0.1225 ns, 0.0005 pF) | 1.0992 at (1.5 ns, 0.0005 pF) | 1.0601 | 169 | 0 | 1.000000 | 1.099209 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall | 1.0417 at (0.01518 ns, 0.06959 pF) | 1.1121 at (1.5 ns, 0.0005 pF) | 1.0540 | 169 | 0 | 1.000000 | 1.112051 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise | 1.0512 at (0.08067 ns, 0.0005 pF) | 1.1033 at (1.5 ns, 0.0005 pF) | 1.0622 | 169 | 0 | 1.000000 | 1.103343 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall | 1.0400 at (0.1859 ns, 0.06959 pF) | 1.0844 at (1.5 ns, 0.0005 pF) | 1.0504 | 169 | 0 | 1.000000 | 1.084449 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise | 1.0424 at (0.08067 ns, 0.0005 pF) | 1.1122 at (1.5 ns, 0.001138 pF) | 1.0565 | 167 | 2 (worst 16.88 ps) | 1.000000 | 1.112199 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall | 1.0402 at (0.1859 ns, 0.06959 pF) | 1.0852 at (1.5 ns, 0.0005 pF) | 1.0507 | 169 | 0 | 1.000000 | 1.085159 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise | 1.0512 at (0.08067 ns, 0.0005 pF) | 1.1033 at (1.5 ns, 0.0005 pF) | 1.0622 | 169 | 0 | 1.000000 | 1.103343 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall | 1.0400 at (0.1859 ns, 0.06959 pF) | 1.0844 at (1.5 ns, 0.0005 pF) | 1.0504 | 169 | 0 | 1.000000 | 1.084449 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise | 1.0483 at (0.08067 ns, 0.0005 pF) | 1.1138 at (1.5 ns, 0.0005 pF) | 1.0619 | 169 | 0 | 1.000000 | 1.113820 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall | 1.0402 at (0.1859 ns, 0.06959 pF) | 1.0850 at (1.5 ns, 0.0005 pF) | 1.0507 | 169 | 0 | 1.000000 | 1.085035 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise | 1.0568 at (0.05313 ns, 0.0005 pF) | 1.1234 at (1.5 ns, 0.0005 pF) | 1.0650 | 169 | 0 | 1.000000 | 1.123418 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall | 1.0051 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 1.0128 | 165 | 4 (worst 4.08 ps) | 1.000000 | 1.028590 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise | 1.0568 at (0.05313 ns, 0.0005 pF) | 1.1234 at (1.5 ns, 0.0005 pF) | 1.0650 | 169 | 0 | 1.000000 | 1.123418 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall | 1.0053 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 1.0128 | 165 | 4 (worst 4.08 ps) | 1.000000 | 1.028590 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise | 1.0568 at (0.05313 ns, 0.0005 pF) | 1.1234 at (1.5 ns, 0.0005 pF) | 1.0650 | 169 | 0 | 1.000000 | 1.123418 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall | 1.0053 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 1.0128 | 165 | 4 (worst 4.08 ps) | 1.000000 | 1.028590 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise | 1.0568 at (0.08067 ns, 0.0005 pF) | 1.1234 at (1.5 ns, 0.0005 pF) | 1.0650 | 169 | 0 | 1.000000 | 1.123448 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall | 1.0050 at (0.01 ns, 0.0005 pF) | 1.0286 at (1.5 ns, 0.002591 pF) | 1.0128 | 165 | 4 (worst 4.07 ps) | 1.000000 | 1.028577 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 1.0652 | 169 | 0 | 1.000000 | 1.137222 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall | 1.0091 at (0.01 ns, 0.0005 pF) | 1.1319 at (1.5 ns, 0.002591 pF) | 1.0205 | 165 | 4 (worst 19.48 ps) | 1.000000 | 1.131871 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 1.0652 | 169 | 0 | 1.000000 | 1.137222 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall | 1.0095 at (0.01 ns, 0.0005 pF) | 1.1319 at (1.5 ns, 0.002591 pF) | 1.0205 | 165 | 4 (worst 19.48 ps) | 1.000000 | 1.131871 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 1.0652 | 169 | 0 | 1.000000 | 1.137222 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall | 1.0095 at (0.01 ns, 0.0005 pF) | 1.1319 at (1.5 ns, 0.002591 pF) | 1.0205 | 165 | 4 (worst 19.48 ps) | 1.000000 | 1.131871 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise | 1.0563 at (0.05313 ns, 0.0005 pF) | 1.1372 at (1.5 ns, 0.0005 pF) | 1.0652 | 169 | 0 | 1.000000 | 1.137235 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall | 1.0091 at (0.01 ns, 0.0005 pF) | 1.1320 at (1.5 ns, 0.002591 pF) | 1.0205 | 165 | 4 (worst 19.48 ps) | 1.000000 | 1.131952 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise | 1.0481 at (0.1859 ns, 0.0007826 pF) | 1.0876 at (1.5 ns, 0.0005 pF) | 1.0604 | 169 | 0 | 1.000000 | 1.087589 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall | 1.0059 at (0.01 ns, 0.0005 pF) | 1.1083 at (1.5 ns, 0.004696 pF) | 1.0163 | 164 | 5 (worst 15.68 ps) | 1.000000 | 1.108281 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise | 1.0471 at (0.1225 ns, 0.0005 pF) | 1.0889 at (1.5 ns, 0.0005 pF) | 1.0588 | 169 | 0 | 1.000000 | 1.088906 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall | 1.0059 at (0.01 ns, 0.0005 pF) | 1.1083 at (1.5 ns, 0.004696 pF) | 1.0163 | 164 | 5 (worst 15.68 ps) | 1.000000 | 1.108281 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise | 1.0481 at (0.1859 ns, 0.0007826 pF) | 1.0876 at (1.5 ns, 0.0005 pF) | 1.0604 | 169 | 0 | 1.000000 | 1.087589 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall | 1.0130 at (0.01 ns, 0.0005 pF) | 1.1110 at (0.6507 ns, 0.0005 pF) | 1.0204 | 157 | 12 (worst 17.04 ps) | 1.000000 | 1.110990 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise | 1.0482 at (0.1859 ns, 0.0007826 pF) | 1.0880 at (1.5 ns, 0.0005 pF) | 1.0604 | 169 | 0 | 1.000000 | 1.087975 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall | 1.0058 at (0.01 ns, 0.0005 pF) | 1.1061 at (1.5 ns, 0.004696 pF) | 1.0162 | 164 | 5 (worst 15.69 ps) | 1.000000 | 1.106129 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise | 1.0466 at (0.1225 ns, 0.0005 pF) | 1.0893 at (1.5 ns, 0.0005 pF) | 1.0588 | 169 | 0 | 1.000000 | 1.089331 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall | 1.0058 at (0.01 ns, 0.0005 pF) | 1.1061 at (1.5 ns, 0.004696 pF) | 1.0162 | 164 | 5 (worst 15.69 ps) | 1.000000 | 1.106129 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise | 1.0482 at (0.1859 ns, 0.0007826 pF) | 1.0880 at (1.5 ns, 0.0005 pF) | 1.0604 | 169 | 0 | 1.000000 | 1.087975 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall | 1.0132 at (0.01 ns, 0.0005 pF) | 1.1109 at (0.6507 ns, 0.0005 pF) | 1.0205 | 157 | 12 (worst 17.00 ps) | 1.000000 | 1.110856 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise | 1.0494 at (0.08067 ns, 0.0005 pF) | 1.1268 at (1.5 ns, 0.0005 pF) | 1.0559 | 169 | 0 | 1.000000 | 1.126793 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall | 1.0231 at (0.01 ns, 0.108 pF) | 1.0846 at (1.5 ns, 0.0005 pF) | 1.0327 | 169 | 0 | 1.000000 | 1.084585 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise | 1.0565 at (0.05313 ns, 0.0005 pF) | 1.1176 at (1.5 ns, 0.0005 pF) | 1.0614 | 169 | 0 | 1.000000 | 1.117626 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall | 1.0039 at (0.01 ns, 0.0005 pF) | 1.0231 at (1.5 ns, 0.00735 pF) | 1.0086 | 164 | 5 (worst 3.10 ps) | 1.000000 | 1.023076 |

Aged points not on the fresh grid: none in any row.

`ci__tt_025C_1v80.tcl` holds 16 set_timing_derate lines on library bondbreak_sky130_fd_sc_hd__tt_025C_1v80 (that of `tt_025C_1v80.lib`): per lib cell and output edge, -late is the greatest late derate and -early the least early derate over the cell's arcs; each equals the value the CSV gives. `set_timing_derate -cell_delay` on a lib cell scales the delay of every timing arc of that cell in OpenSTA: combinational arcs and, of a three-state cell, its three_state_enable and three_state_disable arcs alike; the arcs above are the ones whose ratios set its value.

## The same ageing timed at tt_100C_1v80

The profile's shifts are the mission's, so both corners' EOL libraries carry the same aged netlists and differ only in the corner they are timed at. Per arc and output edge: the aged / fresh ratio at the profile's point (0.1 ns, 0.01 pF) and the late derate here and at tt_100C_1v80 (from `build/derate/ci__tt_100C_1v80.csv`, whose every figure agrees with its two Liberty files at that point), and the difference of the late derates. A dash marks an arc that only one corner holds.

| cell | arc | output edge | ratio at tt_025C_1v80 | ratio at tt_100C_1v80 | late derate at tt_025C_1v80 | late derate at tt_100C_1v80 | tt_025C_1v80 - tt_100C_1v80 |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | fall | 1.0538 | 1.0505 | 1.111562 | 1.092075 | +0.019487 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y | rise | 1.0605 | 1.0520 | 1.093572 | 1.062040 | +0.031532 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | fall | 1.0541 | 1.0510 | 1.112194 | 1.092901 | +0.019293 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&!B2] | rise | 1.0544 | 1.0469 | 1.101587 | 1.063870 | +0.037717 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | fall | 1.0538 | 1.0505 | 1.111562 | 1.092075 | +0.019487 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&!B1&B2] | rise | 1.0605 | 1.0520 | 1.093572 | 1.062040 | +0.031532 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | fall | 1.0540 | 1.0509 | 1.112051 | 1.092826 | +0.019225 |
| sky130_fd_sc_hd__a2bb2oi_1 | A1_N->Y[!A2_N&B1&!B2] | rise | 1.0601 | 1.0516 | 1.099209 | 1.062287 | +0.036922 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | fall | 1.0504 | 1.0450 | 1.084449 | 1.068083 | +0.016366 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y | rise | 1.0622 | 1.0536 | 1.103343 | 1.073053 | +0.030290 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | fall | 1.0507 | 1.0455 | 1.085159 | 1.068927 | +0.016232 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&!B2] | rise | 1.0565 | 1.0488 | 1.112199 | 1.077257 | +0.034942 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | fall | 1.0504 | 1.0450 | 1.084449 | 1.068083 | +0.016366 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&!B1&B2] | rise | 1.0622 | 1.0536 | 1.103343 | 1.073053 | +0.030290 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | fall | 1.0507 | 1.0454 | 1.085035 | 1.068836 | +0.016199 |
| sky130_fd_sc_hd__a2bb2oi_1 | A2_N->Y[!A1_N&B1&!B2] | rise | 1.0619 | 1.0533 | 1.113820 | 1.076974 | +0.036846 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | fall | 1.0128 | 1.0139 | 1.028590 | 1.020621 | +0.007969 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y | rise | 1.0650 | 1.0593 | 1.123418 | 1.115667 | +0.007751 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | fall | 1.0128 | 1.0140 | 1.028590 | 1.020628 | +0.007962 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[!A1_N&A2_N&B2] | rise | 1.0650 | 1.0593 | 1.123418 | 1.115667 | +0.007751 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | fall | 1.0128 | 1.0140 | 1.028590 | 1.020628 | +0.007962 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&!A2_N&B2] | rise | 1.0650 | 1.0593 | 1.123418 | 1.115667 | +0.007751 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | fall | 1.0128 | 1.0139 | 1.028577 | 1.020621 | +0.007956 |
| sky130_fd_sc_hd__a2bb2oi_1 | B1->Y[A1_N&A2_N&B2] | rise | 1.0650 | 1.0593 | 1.123448 | 1.115645 | +0.007803 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | fall | 1.0205 | 1.0205 | 1.131871 | 1.077588 | +0.054283 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y | rise | 1.0652 | 1.0596 | 1.137222 | 1.119783 | +0.017439 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | fall | 1.0205 | 1.0206 | 1.131871 | 1.077588 | +0.054283 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[!A1_N&A2_N&B1] | rise | 1.0652 | 1.0596 | 1.137222 | 1.119783 | +0.017439 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | fall | 1.0205 | 1.0206 | 1.131871 | 1.077588 | +0.054283 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&!A2_N&B1] | rise | 1.0652 | 1.0596 | 1.137222 | 1.119783 | +0.017439 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | fall | 1.0205 | 1.0205 | 1.131952 | 1.077647 | +0.054305 |
| sky130_fd_sc_hd__a2bb2oi_1 | B2->Y[A1_N&A2_N&B1] | rise | 1.0652 | 1.0596 | 1.137235 | 1.119684 | +0.017551 |
| sky130_fd_sc_hd__inv_1 | A->Y | fall | 1.0382 | 1.0368 | 1.217196 | 1.189814 | +0.027382 |
| sky130_fd_sc_hd__inv_1 | A->Y | rise | 1.0515 | 1.0472 | 1.102361 | 1.081837 | +0.020524 |
| sky130_fd_sc_hd__inv_8 | A->Y | fall | 1.0369 | 1.0312 | 1.093896 | 1.050709 | +0.043187 |
| sky130_fd_sc_hd__inv_8 | A->Y | rise | 1.0593 | 1.0630 | 1.119843 | 1.108519 | +0.011324 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | fall | 1.0163 | 1.0159 | 1.108281 | 1.062477 | +0.045804 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y | rise | 1.0604 | 1.0539 | 1.087589 | 1.072648 | +0.014941 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | fall | 1.0163 | 1.0159 | 1.108281 | 1.062477 | +0.045804 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[!A1&!S] | rise | 1.0588 | 1.0514 | 1.088906 | 1.069671 | +0.019235 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | fall | 1.0204 | 1.0185 | 1.110990 | 1.062128 | +0.048862 |
| sky130_fd_sc_hd__mux2i_2 | A0->Y[A1&!S] | rise | 1.0604 | 1.0539 | 1.087589 | 1.072648 | +0.014941 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | fall | 1.0162 | 1.0159 | 1.106129 | 1.061532 | +0.044597 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y | rise | 1.0604 | 1.0539 | 1.087975 | 1.072996 | +0.014979 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | fall | 1.0162 | 1.0159 | 1.106129 | 1.061532 | +0.044597 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[!A0&S] | rise | 1.0588 | 1.0513 | 1.089331 | 1.069728 | +0.019603 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | fall | 1.0205 | 1.0186 | 1.110856 | 1.061939 | +0.048917 |
| sky130_fd_sc_hd__mux2i_2 | A1->Y[A0&S] | rise | 1.0604 | 1.0539 | 1.087975 | 1.072996 | +0.014979 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | fall | 1.0086 | 1.0096 | 1.023076 | 1.016816 | +0.006260 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[negative_unate] | rise | 1.0614 | 1.0570 | 1.117626 | 1.110050 | +0.007576 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | fall | 1.0327 | 1.0295 | 1.084585 | 1.071659 | +0.012926 |
| sky130_fd_sc_hd__mux2i_2 | S->Y[positive_unate] | rise | 1.0559 | 1.0494 | 1.126793 | 1.094016 | +0.032777 |

## Timed paths

From `build/paths/ci__tt_025C_1v80.json`: each chain timed by OpenSTA with each library and simulated by ngspice on the matching transistor netlists, at the profile's input slew and load (0.1 ns, 0.01 pF) and at the four corners of the tables (smallest and largest index_1 of the first stage's arc, index_2 of the last stage's arc). Error: (STA - ngspice) / ngspice per input edge; worst: the error of larger magnitude. With the SDF read back, OpenSTA's path delays differ from those below by at most 550.261 ps.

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

Gated paths (fresh and eol): 62, of which 0 beyond 10 %; the worst +8.21 % (a2bb2oi_B1, max_slew_min_load, eol, rise input).

| chain | point | slew, load | case | library | ngspice on | STA rise (ps) | STA fall (ps) | ngspice rise (ps) | ngspice fall (ps) | error rise (%) | error fall (%) | worst (%) | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv6 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 486.304 | 467.631 | 477.844 | 464.781 | +1.77 | +0.61 | +1.77 (rise) | within |
| inv6 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 511.494 | 491.506 | 503.552 | 489.090 | +1.58 | +0.49 | +1.58 (rise) | within |
| inv6 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 567.588 | 544.746 | 503.552 | 489.090 | +12.72 | +11.38 | +12.72 (rise) | figure |
| inv6 | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 413.762 | 404.020 | 477.844 | 464.781 | -13.41 | -13.07 | -13.41 (rise) | figure |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 379.018 | 395.350 | 370.516 | 389.379 | +2.29 | +1.53 | +2.29 (rise) | within |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 398.808 | 416.649 | 390.736 | 410.954 | +2.07 | +1.39 | +2.07 (rise) | within |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 441.047 | 460.413 | 390.736 | 410.954 | +12.88 | +12.04 | +12.88 (rise) | figure |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 322.352 | 332.414 | 370.516 | 389.379 | -13.00 | -14.63 | -14.63 (fall) | figure |
| inv6 | min_slew_max_load | (0.01 ns, 0.1813 pF) | fresh | fresh | extracted netlists | 1711.510 | 976.797 | 1706.520 | 975.530 | +0.29 | +0.13 | +0.29 (rise) | within |
| inv6 | min_slew_max_load | (0.01 ns, 0.1813 pF) | eol | EOL | aged netlists | 1810.108 | 1018.456 | 1805.650 | 1017.600 | +0.25 | +0.08 | +0.25 (rise) | within |
| inv6 | min_slew_max_load | (0.01 ns, 0.1813 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 2062.951 | 1101.377 | 1805.650 | 1017.600 | +14.25 | +8.23 | +14.25 (rise) | figure |
| inv6 | min_slew_max_load | (0.01 ns, 0.1813 pF) | kit | kit's own | extracted netlists | 1340.407 | 935.002 | 1706.520 | 975.530 | -21.45 | -4.15 | -21.45 (rise) | figure |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 679.969 | 963.953 | 647.573 | 972.898 | +5.00 | -0.92 | +5.00 (rise) | within |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 744.779 | 1028.635 | 709.970 | 1036.700 | +4.90 | -0.78 | +4.90 (rise) | within |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 772.672 | 1153.068 | 709.970 | 1036.700 | +8.83 | +11.22 | +11.22 (fall) | figure |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 628.204 | 776.922 | 647.573 | 972.898 | -2.99 | -20.14 | -20.14 (fall) | figure |
| inv6 | max_slew_max_load | (1.5 ns, 0.1813 pF) | fresh | fresh | extracted netlists | 2012.461 | 1545.400 | 1983.580 | 1559.060 | +1.46 | -0.88 | +1.46 (rise) | within |
| inv6 | max_slew_max_load | (1.5 ns, 0.1813 pF) | eol | EOL | aged netlists | 2156.078 | 1630.442 | 2124.880 | 1643.370 | +1.47 | -0.79 | +1.47 (rise) | within |
| inv6 | max_slew_max_load | (1.5 ns, 0.1813 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 2394.575 | 1794.032 | 2124.880 | 1643.370 | +12.69 | +9.17 | +12.69 (rise) | figure |
| inv6 | max_slew_max_load | (1.5 ns, 0.1813 pF) | kit | kit's own | extracted netlists | 1646.251 | 1379.510 | 1983.580 | 1559.060 | -17.01 | -11.52 | -17.01 (rise) | figure |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 395.731 | 493.615 | 390.615 | 495.238 | +1.31 | -0.33 | +1.31 (rise) | within |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 418.202 | 523.879 | 412.426 | 525.741 | +1.40 | -0.35 | +1.40 (rise) | within |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 447.452 | 564.721 | 412.426 | 525.741 | +8.49 | +7.41 | +8.49 (rise) | figure |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 369.819 | 454.977 | 390.615 | 495.238 | -5.32 | -8.13 | -8.13 (fall) | figure |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 317.791 | 309.201 | 312.125 | 310.655 | +1.82 | -0.47 | +1.82 (rise) | within |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 337.936 | 326.886 | 331.597 | 328.533 | +1.91 | -0.50 | +1.91 (rise) | within |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 359.074 | 355.184 | 331.597 | 328.533 | +8.29 | +8.11 | +8.29 (rise) | figure |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 297.390 | 274.543 | 312.125 | 310.655 | -4.72 | -11.62 | -11.62 (fall) | figure |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.06959 pF) | fresh | fresh | extracted netlists | 567.556 | 1361.835 | 562.051 | 1365.540 | +0.98 | -0.27 | +0.98 (rise) | within |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.06959 pF) | eol | EOL | aged netlists | 595.523 | 1455.081 | 589.367 | 1459.110 | +1.04 | -0.28 | +1.04 (rise) | within |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.06959 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 641.796 | 1552.276 | 589.367 | 1459.110 | +8.90 | +6.39 | +8.90 (rise) | figure |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.06959 pF) | kit | kit's own | extracted netlists | 531.464 | 1306.666 | 562.051 | 1365.540 | -5.44 | -4.31 | -5.44 (rise) | figure |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 422.002 | 709.405 | 415.921 | 708.366 | +1.46 | +0.15 | +1.46 (rise) | within |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 455.919 | 775.482 | 449.150 | 773.546 | +1.51 | +0.25 | +1.51 (rise) | within |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 477.564 | 809.278 | 449.150 | 773.546 | +6.33 | +4.62 | +6.33 (rise) | figure |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 408.481 | 607.379 | 415.921 | 708.366 | -1.79 | -14.26 | -14.26 (fall) | figure |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.06959 pF) | fresh | fresh | extracted netlists | 671.766 | 1761.903 | 665.841 | 1762.720 | +0.89 | -0.05 | +0.89 (rise) | within |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.06959 pF) | eol | EOL | aged netlists | 713.504 | 1903.609 | 706.919 | 1903.870 | +0.93 | -0.01 | +0.93 (rise) | within |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.06959 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 760.285 | 2006.216 | 706.919 | 1903.870 | +7.55 | +5.38 | +7.55 (rise) | figure |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.06959 pF) | kit | kit's own | extracted netlists | 642.564 | 1639.975 | 665.841 | 1762.720 | -3.50 | -6.96 | -6.96 (fall) | figure |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 225.960 | 459.333 | 228.505 | 446.249 | -1.11 | +2.93 | +2.93 (fall) | within |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 230.854 | 489.757 | 233.911 | 475.550 | -1.31 | +2.99 | +2.99 (fall) | within |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 261.345 | 518.590 | 233.911 | 475.550 | +11.73 | +9.05 | +11.73 (rise) | figure |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 202.328 | 449.513 | 228.505 | 446.249 | -11.46 | +0.73 | -11.46 (rise) | figure |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 143.055 | 275.003 | 146.103 | 261.006 | -2.09 | +5.36 | +5.36 (fall) | within |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 146.664 | 293.000 | 150.123 | 277.720 | -2.30 | +5.50 | +5.50 (fall) | within |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 166.926 | 309.938 | 150.123 | 277.720 | +11.19 | +11.60 | +11.60 (fall) | figure |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 123.985 | 270.782 | 146.103 | 261.006 | -15.14 | +3.75 | -15.14 (rise) | figure |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.06959 pF) | fresh | fresh | extracted netlists | 518.675 | 1322.785 | 522.908 | 1313.570 | -0.81 | +0.70 | -0.81 (rise) | within |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.06959 pF) | eol | EOL | aged netlists | 530.666 | 1416.350 | 535.365 | 1406.120 | -0.88 | +0.73 | -0.88 (rise) | within |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.06959 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 594.094 | 1495.977 | 535.365 | 1406.120 | +10.97 | +6.39 | +10.97 (rise) | figure |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.06959 pF) | kit | kit's own | extracted netlists | 458.808 | 1297.369 | 522.908 | 1313.570 | -12.26 | -1.23 | -12.26 (rise) | figure |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 321.310 | 710.450 | 297.069 | 687.887 | +8.16 | +3.28 | +8.16 (rise) | within |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 331.712 | 781.985 | 306.553 | 755.301 | +8.21 | +3.53 | +8.21 (rise) | within |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 374.326 | 802.443 | 306.553 | 755.301 | +22.11 | +6.24 | +22.11 (rise) | figure |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 288.545 | 645.648 | 297.069 | 687.887 | -2.87 | -6.14 | -6.14 (fall) | figure |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.06959 pF) | fresh | fresh | extracted netlists | 697.257 | 1758.477 | 674.386 | 1739.630 | +3.39 | +1.08 | +3.39 (rise) | within |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.06959 pF) | eol | EOL | aged netlists | 716.000 | 1905.490 | 692.270 | 1883.080 | +3.43 | +1.19 | +3.43 (rise) | within |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.06959 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 801.866 | 1988.759 | 692.270 | 1883.080 | +15.83 | +5.61 | +15.83 (rise) | figure |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.06959 pF) | kit | kit's own | extracted netlists | 623.721 | 1672.716 | 674.386 | 1739.630 | -7.51 | -3.85 | -7.51 (rise) | figure |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 202.147 | 357.629 | 208.619 | 351.596 | -3.10 | +1.72 | -3.10 (rise) | within |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 209.515 | 379.882 | 216.350 | 373.549 | -3.16 | +1.70 | -3.16 (rise) | within |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 234.598 | 396.830 | 216.350 | 373.549 | +8.43 | +6.23 | +8.43 (rise) | figure |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 212.442 | 404.569 | 208.619 | 351.596 | +1.83 | +15.07 | +15.07 (fall) | figure |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 141.565 | 250.373 | 147.878 | 244.274 | -4.27 | +2.50 | -4.27 (rise) | within |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 147.186 | 266.556 | 153.966 | 260.095 | -4.40 | +2.48 | -4.40 (rise) | within |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 165.819 | 277.669 | 153.966 | 260.095 | +7.70 | +6.76 | +7.70 (rise) | figure |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 148.662 | 286.460 | 147.878 | 244.274 | +0.53 | +17.27 | +17.27 (fall) | figure |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.108 pF) | fresh | fresh | extracted netlists | 433.390 | 1070.946 | 444.637 | 1066.510 | -2.53 | +0.42 | -2.53 (rise) | within |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.108 pF) | eol | EOL | aged netlists | 444.385 | 1143.247 | 456.249 | 1138.500 | -2.60 | +0.42 | -2.60 (rise) | within |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.108 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 494.646 | 1189.319 | 456.249 | 1138.500 | +8.42 | +4.46 | +8.42 (rise) | figure |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.108 pF) | kit | kit's own | extracted netlists | 477.439 | 1269.508 | 444.637 | 1066.510 | +7.38 | +19.03 | +19.03 (fall) | figure |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 276.861 | 697.161 | 274.504 | 676.426 | +0.86 | +3.07 | +3.07 (fall) | within |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 302.500 | 754.966 | 299.351 | 731.489 | +1.05 | +3.21 | +3.21 (fall) | within |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 326.297 | 773.807 | 299.351 | 731.489 | +9.00 | +5.79 | +9.00 (rise) | figure |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 305.717 | 718.204 | 274.504 | 676.426 | +11.37 | +6.18 | +11.37 (rise) | figure |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.108 pF) | fresh | fresh | extracted netlists | 573.449 | 1519.350 | 572.618 | 1499.380 | +0.15 | +1.33 | +1.33 (fall) | within |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.108 pF) | eol | EOL | aged netlists | 604.076 | 1633.384 | 602.888 | 1610.580 | +0.20 | +1.42 | +1.42 (fall) | within |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.108 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 660.489 | 1687.251 | 602.888 | 1610.580 | +9.55 | +4.76 | +9.55 (rise) | figure |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.108 pF) | kit | kit's own | extracted netlists | 636.012 | 1701.954 | 572.618 | 1499.380 | +11.07 | +13.51 | +13.51 (fall) | figure |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 241.610 | 396.474 | 244.977 | 386.328 | -1.37 | +2.63 | +2.63 (fall) | within |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 247.996 | 420.684 | 251.373 | 410.144 | -1.34 | +2.57 | +2.57 (fall) | within |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 280.053 | 439.910 | 251.373 | 410.144 | +11.41 | +7.26 | +11.41 (rise) | figure |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 225.319 | 463.432 | 244.977 | 386.328 | -8.02 | +19.96 | +19.96 (fall) | figure |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 184.979 | 286.162 | 187.459 | 275.587 | -1.32 | +3.84 | +3.84 (fall) | within |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 190.526 | 303.386 | 193.071 | 292.286 | -1.32 | +3.80 | +3.80 (fall) | within |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 216.061 | 317.355 | 193.071 | 292.286 | +11.91 | +8.58 | +11.91 (rise) | figure |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 170.295 | 339.474 | 187.459 | 275.587 | -9.16 | +23.18 | +23.18 (fall) | figure |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.108 pF) | fresh | fresh | extracted netlists | 477.672 | 1102.358 | 485.128 | 1095.690 | -1.54 | +0.61 | -1.54 (rise) | within |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.108 pF) | eol | EOL | aged netlists | 488.802 | 1175.621 | 496.433 | 1168.600 | -1.54 | +0.60 | -1.54 (rise) | within |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.108 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 545.865 | 1224.141 | 496.433 | 1168.600 | +9.96 | +4.75 | +9.96 (rise) | figure |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.108 pF) | kit | kit's own | extracted netlists | 481.572 | 1318.039 | 485.128 | 1095.690 | -0.73 | +20.29 | +20.29 (fall) | figure |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 345.610 | 723.252 | 327.177 | 695.833 | +5.63 | +3.94 | +5.63 (rise) | within |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 355.146 | 792.970 | 337.166 | 761.778 | +5.33 | +4.09 | +5.33 (rise) | within |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 402.870 | 802.706 | 337.166 | 761.778 | +19.49 | +5.37 | +19.49 (rise) | figure |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 298.167 | 756.111 | 327.177 | 695.833 | -8.87 | +8.66 | -8.87 (rise) | figure |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.108 pF) | fresh | fresh | extracted netlists | 639.087 | 1540.727 | 625.124 | 1515.030 | +2.23 | +1.70 | +2.23 (rise) | within |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.108 pF) | eol | EOL | aged netlists | 654.026 | 1666.207 | 640.811 | 1637.370 | +2.06 | +1.76 | +2.06 (rise) | within |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.108 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 733.558 | 1710.913 | 640.811 | 1637.370 | +14.47 | +4.49 | +14.47 (rise) | figure |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.108 pF) | kit | kit's own | extracted netlists | 610.462 | 1735.084 | 625.124 | 1515.030 | -2.35 | +14.52 | +14.52 (fall) | figure |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | fresh | fresh | extracted netlists | 252.299 | 266.109 | 253.306 | 267.311 | -0.40 | -0.45 | -0.45 (fall) | within |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | eol | EOL | aged netlists | 265.828 | 277.544 | 266.603 | 279.027 | -0.29 | -0.53 | -0.53 (fall) | within |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 282.394 | 307.186 | 266.603 | 279.027 | +5.92 | +10.09 | +10.09 (fall) | figure |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | kit | kit's own | extracted netlists | 282.134 | 249.362 | 253.306 | 267.311 | +11.38 | -6.71 | +11.38 (rise) | figure |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 174.090 | 154.757 | 172.199 | 153.012 | +1.10 | +1.14 | +1.14 (fall) | within |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | eol | EOL | aged netlists | 184.995 | 160.512 | 182.597 | 159.178 | +1.31 | +0.84 | +1.31 (rise) | within |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 195.430 | 175.829 | 182.597 | 159.178 | +7.03 | +10.46 | +10.46 (fall) | figure |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 198.810 | 155.608 | 172.199 | 153.012 | +15.45 | +1.70 | +15.45 (rise) | figure |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1813 pF) | fresh | fresh | extracted netlists | 772.414 | 1487.193 | 782.416 | 1491.550 | -1.28 | -0.29 | -1.28 (rise) | within |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1813 pF) | eol | EOL | aged netlists | 803.979 | 1571.722 | 814.090 | 1576.550 | -1.24 | -0.31 | -1.24 (rise) | within |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1813 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 854.999 | 1797.664 | 814.090 | 1576.550 | +5.03 | +14.03 | +14.03 (fall) | figure |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1813 pF) | kit | kit's own | extracted netlists | 823.826 | 1177.626 | 782.416 | 1491.550 | +5.29 | -21.05 | -21.05 (fall) | figure |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh | fresh | extracted netlists | 294.281 | 589.734 | 292.077 | 581.989 | +0.75 | +1.33 | +1.33 (fall) | within |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | eol | EOL | aged netlists | 329.867 | 637.237 | 327.098 | 629.740 | +0.85 | +1.19 | +1.19 (fall) | within |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 330.849 | 659.995 | 327.098 | 629.740 | +1.15 | +4.80 | +4.80 (fall) | figure |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | kit | kit's own | extracted netlists | 321.184 | 546.688 | 292.077 | 581.989 | +9.97 | -6.07 | +9.97 (rise) | figure |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1813 pF) | fresh | fresh | extracted netlists | 894.137 | 1921.741 | 902.694 | 1921.500 | -0.95 | +0.01 | -0.95 (rise) | within |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1813 pF) | eol | EOL | aged netlists | 950.096 | 2047.826 | 958.924 | 2048.050 | -0.92 | -0.01 | -0.92 (rise) | within |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1813 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 992.107 | 2281.309 | 958.924 | 2048.050 | +3.46 | +11.39 | +11.39 (fall) | figure |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1813 pF) | kit | kit's own | extracted netlists | 947.567 | 1571.925 | 902.694 | 1921.500 | +4.97 | -18.19 | -18.19 (fall) | figure |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | fresh | fresh | extracted netlists | 376.242 | 735.915 | 380.064 | 732.153 | -1.01 | +0.51 | -1.01 (rise) | within |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | eol | EOL | aged netlists | 413.931 | 791.949 | 417.948 | 788.349 | -0.96 | +0.46 | -0.96 (rise) | within |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | fresh_derate | fresh + derate Tcl | aged netlists | 421.200 | 837.927 | 417.948 | 788.349 | +0.78 | +6.29 | +6.29 (fall) | figure |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | kit | kit's own | extracted netlists | 409.904 | 660.498 | 380.064 | 732.153 | +7.85 | -9.79 | -9.79 (fall) | figure |

The fresh and eol cases are an accuracy gate: worst error at most 10 % in magnitude. The fresh_derate case, the fresh library with `ci__tt_025C_1v80.tcl` against ngspice on the aged netlists, is reported as a figure and is not claimed as a bound: set_timing_derate scales cell delays and does not scale slews. Rise and fall name the input edge.

### The kit's tables on the same chains

The kit case times each chain with the kit's own Liberty of this corner (OpenSTA, the same slews and loads) against the same ngspice run as the fresh case. It gates nothing. Where the kit's tables miss by about as much as ours, the miss is the NLDM model's; where only ours miss, it is ours.

| chain | point | slew, load | ours rise (%) | ours fall (%) | kit rise (%) | kit fall (%) |
|---|---|---|---|---|---|---|
| inv6 | profile | (0.1 ns, 0.01 pF) | +1.77 | +0.61 | -13.41 | -13.07 |
| inv6 | min_slew_min_load | (0.01 ns, 0.0005 pF) | +2.29 | +1.53 | -13.00 | -14.63 |
| inv6 | min_slew_max_load | (0.01 ns, 0.1813 pF) | +0.29 | +0.13 | -21.45 | -4.15 |
| inv6 | max_slew_min_load | (1.5 ns, 0.0005 pF) | +5.00 | -0.92 | -2.99 | -20.14 |
| inv6 | max_slew_max_load | (1.5 ns, 0.1813 pF) | +1.46 | -0.88 | -17.01 | -11.52 |
| a2bb2oi_A1_N | profile | (0.1 ns, 0.01 pF) | +1.31 | -0.33 | -5.32 | -8.13 |
| a2bb2oi_A1_N | min_slew_min_load | (0.01 ns, 0.0005 pF) | +1.82 | -0.47 | -4.72 | -11.62 |
| a2bb2oi_A1_N | min_slew_max_load | (0.01 ns, 0.06959 pF) | +0.98 | -0.27 | -5.44 | -4.31 |
| a2bb2oi_A1_N | max_slew_min_load | (1.5 ns, 0.0005 pF) | +1.46 | +0.15 | -1.79 | -14.26 |
| a2bb2oi_A1_N | max_slew_max_load | (1.5 ns, 0.06959 pF) | +0.89 | -0.05 | -3.50 | -6.96 |
| a2bb2oi_B1 | profile | (0.1 ns, 0.01 pF) | -1.11 | +2.93 | -11.46 | +0.73 |
| a2bb2oi_B1 | min_slew_min_load | (0.01 ns, 0.0005 pF) | -2.09 | +5.36 | -15.14 | +3.75 |
| a2bb2oi_B1 | min_slew_max_load | (0.01 ns, 0.06959 pF) | -0.81 | +0.70 | -12.26 | -1.23 |
| a2bb2oi_B1 | max_slew_min_load | (1.5 ns, 0.0005 pF) | +8.16 | +3.28 | -2.87 | -6.14 |
| a2bb2oi_B1 | max_slew_max_load | (1.5 ns, 0.06959 pF) | +3.39 | +1.08 | -7.51 | -3.85 |
| mux2i_A0 | profile | (0.1 ns, 0.01 pF) | -3.10 | +1.72 | +1.83 | +15.07 |
| mux2i_A0 | min_slew_min_load | (0.01 ns, 0.0005 pF) | -4.27 | +2.50 | +0.53 | +17.27 |
| mux2i_A0 | min_slew_max_load | (0.01 ns, 0.108 pF) | -2.53 | +0.42 | +7.38 | +19.03 |
| mux2i_A0 | max_slew_min_load | (1.5 ns, 0.0005 pF) | +0.86 | +3.07 | +11.37 | +6.18 |
| mux2i_A0 | max_slew_max_load | (1.5 ns, 0.108 pF) | +0.15 | +1.33 | +11.07 | +13.51 |
| mux2i_S | profile | (0.1 ns, 0.01 pF) | -1.37 | +2.63 | -8.02 | +19.96 |
| mux2i_S | min_slew_min_load | (0.01 ns, 0.0005 pF) | -1.32 | +3.84 | -9.16 | +23.18 |
| mux2i_S | min_slew_max_load | (0.01 ns, 0.108 pF) | -1.54 | +0.61 | -0.73 | +20.29 |
| mux2i_S | max_slew_min_load | (1.5 ns, 0.0005 pF) | +5.63 | +3.94 | -8.87 | +8.66 |
| mux2i_S | max_slew_max_load | (1.5 ns, 0.108 pF) | +2.23 | +1.70 | -2.35 | +14.52 |
| mux2i_S_pos | profile | (0.1 ns, 0.01 pF) | -0.40 | -0.45 | +11.38 | -6.71 |
| mux2i_S_pos | min_slew_min_load | (0.01 ns, 0.0005 pF) | +1.10 | +1.14 | +15.45 | +1.70 |
| mux2i_S_pos | min_slew_max_load | (0.01 ns, 0.1813 pF) | -1.28 | -0.29 | +5.29 | -21.05 |
| mux2i_S_pos | max_slew_min_load | (1.5 ns, 0.0005 pF) | +0.75 | +1.33 | +9.97 | -6.07 |
| mux2i_S_pos | max_slew_max_load | (1.5 ns, 0.1813 pF) | -0.95 | +0.01 | +4.97 | -18.19 |
| mux2i_S_pos | max_slew_20ff | (1.5 ns, 0.02 pF) | -1.01 | +0.51 | +7.85 | -9.79 |

## Aged / fresh, every point above the floor

From the two Liberty files: one panel per table (cell_rise, cell_fall), cells overlaid with their point counts in the legend; the dashed lines are each cell's late derate for that edge, as written to the Tcl.

![aged / fresh per point](derate_ci_tt_025C_1v80_ratios.png)
