# HCD data made with P = 1 (field-driven) and parameters used nowhere else in the project, the knee at
# 40 V s well inside rows of AGE from about 2.5e-4 to 3.1e3 V s (ngspice's Vth and VDSAT at tt). The
# rows reach almost two decades past the knee, so S is fitted, and the second slope is kept.

[hcd]
device = "nfet_01v8"
w_um = 1.0
l_um = 0.15
temp_c = [25.0]
vgs_v = [1.3, 1.55, 1.8]
vds_v = [1.3, 1.55, 1.8]             # each with every vgs_v
t_s = [0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 1000.0, 3000.0, 1.0e4, 3.0e4, 1.0e5]
sigma = 0.03
S_held = -4.0                        # the base profile's; the true S is -3
second_slope_reached = true

[hcd.true]
a = 3.0e-3
P = 1
B = 1.6
P1 = 0.011
n1 = 0.42
P2 = 0.0321                          # the knee (P2 / P1)^(1 / (n1 - n2)) at 40.2 V s
n2 = 0.13
S = -3.0
