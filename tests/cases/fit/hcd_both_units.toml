# hcd_both's curve written in other units: a times 1e4, P1 times 1e4^-n1 and P2 times 1e4^-n2, so every
# row's AGE is 1e4 times hcd_both's and its shift the same. The fit must give the same slopes and the
# same shift at every row as hcd_both's, to 1e-6 relative.

same_curve_as = "hcd_both.toml"

[hcd]
device = "nfet_01v8"
w_um = 1.0
l_um = 0.15
temp_c = [25.0]
vgs_v = [1.2, 1.5, 1.8]
vds_v = [1.2, 1.6, 2.0]              # each with every vgs_v
t_s = [1.0, 3.1623, 10.0, 31.623, 100.0, 316.23, 1000.0, 3162.3, 1.0e4, 3.1623e4, 1.0e5,
       3.1623e5, 1.0e6]
sigma = 0.03
S_held = -2.0                        # held unless the rows reach a decade past the knee
second_slope_reached = true

[hcd.true]
a = 1.0                              # hcd_both's 1e-4, times 1e4
P = 2
B = 2.0
P1 = 2.0e-4                          # 0.02 x 1e4^-0.5
n1 = 0.5
P2 = 0.011943215116604916            # 0.03 x 1e4^-0.1
n2 = 0.1
S = -2.0
