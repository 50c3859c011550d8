# HCD data whose knee lies half a decade below the last row: rows of AGE from about 1.3e-4 to 189 V^2 s
# (ngspice's Vth and VDSAT at tt), the knee at 59.8 V^2 s. Expected: the knee lies inside the rows,
# and slope 1 alone lies 1.87 times above the shift at the largest AGE, so the nested-model
# test keeps the second slope. The rows stop within a decade of the knee, so S is held at the base
# profile's value, which is the true one here.

[hcd]
device = "nfet_01v8"
w_um = 1.0
l_um = 0.15
temp_c = [25.0]
vgs_v = [1.2, 1.5, 1.8]
vds_v = [1.2, 1.5, 1.8]              # each with every vgs_v
t_s = [1.0, 3.1623, 10.0, 31.623, 100.0, 316.23, 1000.0, 3162.3, 1.0e4, 3.1623e4, 1.0e5]
sigma = 0.03
S_held = -2.0
second_slope_reached = true

[hcd.true]
a = 1.0e-4
P = 2
B = 2.0
P1 = 0.02
n1 = 0.5
P2 = 0.10271230853947208             # 0.02 x 59.77^(0.5 - 0.1)
n2 = 0.1
S = -2.0
