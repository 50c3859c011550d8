# hcd_p20 without hcd.true.n1: the case reader must stop naming it

[hcd]
device = "nfet_01v8"
w_um = 1.0
l_um = 0.15
temp_c = [25.0]
vgs_v = [1.4, 1.6, 1.8]
vds_v = [1.2, 1.5, 1.8]
t_s = [1.0, 10.0, 100.0, 1000.0]
sigma = 0.03
S_held = -2.0                        # held unless the rows reach a decade past the knee
second_slope_reached = true

[hcd.true]
a = 1.0e-3
P = 20
B = 2.0
P1 = 0.02
P2 = 0.03
n2 = 0.1
S = -2.0
