# HCD data made with P = 20 (MVHR), for the mechanism pick. Three VGS at each of three VDS keep B apart
# from P: VDS alone sets B at one VGS, and the spread over VGS then sets P.

[hcd]
device = "nfet_01v8"
w_um = 1.0
l_um = 0.15
temp_c = [25.0]
vgs_v = [1.4, 1.6, 1.8]
vds_v = [1.2, 1.5, 1.8]              # each with every vgs_v
t_s = [1.0, 3.1623, 10.0, 31.623, 100.0, 316.23, 1000.0, 3162.3, 1.0e4, 3.1623e4, 1.0e5]
sigma = 0.03
S_held = -2.0                        # held unless the rows reach a decade past the knee
second_slope_reached = true

[hcd.true]
a = 1.0e-3
P = 20
B = 2.0
P1 = 0.02
n1 = 0.5
P2 = 0.03
n2 = 0.1
S = -2.0
