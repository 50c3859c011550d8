Cells: sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__a2bb2oi_1, sky130_fd_sc_hd__mux2i_2
All three come from one difference of method. CharLib keeps, for each input pin and output edge, the
one side state whose delay, averaged over the whole table, is the largest, and takes every point's
delay and transition from it. Our unconditional group holds at each point the slowest side state there,
the largest delay and, separately, the largest transition (architecture section 3). On mux2i_2's data
inputs the state with the larger mean delay has the smaller transition at the smallest load, so our
transition table is from the other state there. Each deck below is CharLib's own deck for the state our
table takes at that point (`tests/cases/charlib/explain_N.sp`, unchanged but for two paths); its value,
as CharLib printed it in the run of `make charlib` of 2026-12-20 and as the committed deck gave it run
again by ngspice-45 the same day, is the value of our table within 0.04 ps.

### 1. sky130_fd_sc_hd__mux2i_2 A0->Y fall_transition at 1.5 ns, 0.0005 pF: +30.29 %
A0 rising, Y falling. CharLib kept A1 = 0, S = 0 (mean cell_fall over the table 167.8 ps, against 151.1
ps for A1 = 1); its deck there gives 177.756 ps. `tests/cases/charlib/explain_1.sp`, A1 = 1, S = 0,
gives 231.596 ps; our table holds 231.595 ps.

### 2. sky130_fd_sc_hd__mux2i_2 A1->Y rise_transition at 0.282311 ns, 0.0005 pF: +27.87 %
A1 falling, Y rising. CharLib kept A0 = 1, S = 1 (mean cell_rise 406.6 ps, against 377.3 ps for A0 =
0); its deck there gives 106.141 ps. `tests/cases/charlib/explain_2.sp`, A0 = 0, S = 1, gives 135.756
ps; our table holds 135.723 ps.

### 3. sky130_fd_sc_hd__mux2i_2 A1->Y fall_transition at 1.5 ns, 0.0005 pF: +27.13 %
A1 rising, Y falling. CharLib kept A0 = 0, S = 1 (mean cell_fall 169.0 ps, against 151.4 ps for A0 =
1); its deck there gives 178.794 ps. `tests/cases/charlib/explain_3.sp`, A0 = 1, S = 1, gives 227.302
ps; our table holds 227.299 ps.

The largest difference of another cause: inv_8's fall_transition at 0.01 ns and 0.5 fF, -8.65 % (ours
4.672 ps, CharLib's 5.114 ps). CharLib's deck steps by at most 4.17 ps, a quarter of its least slew, on
an edge of 5 ps; the same deck with a 0.05 ps step gives 4.665 ps
(`tests/cases/charlib/explain_step_inv_8.sp`, run 2026-12-20).
