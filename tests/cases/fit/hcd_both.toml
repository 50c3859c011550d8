# HCD data that run past the knee of Eq. 11: AGE from about 1e-4 to 4e3 V^2 s, the knee at 2.8 V^2 s.
# Rows at VDS = 2.0 V lie above nfet_01v8's rated 1.8 V and are flagged, as accelerated data are.

[hcd]
device = "nfet_01v8"
w_um = 1.0
l_um = 0.15
temp_c = [25.0]
vgs_v = [1.2, 1.5, 1.8]
vds_v = [1.2, 1.6, 2.0]              # each with every vgs_v
t_s = [1.0, 3.1623, 10.0, 31.623, 100.0, 316.23, 1000.0, 3162.3, 1.0e4, 3.1623e4, 1.0e5,
       3.1623e5, 1.0e6]
sigma = 0.03                         # multiplicative: dVth x exp(sigma N(0, 1))
S_held = -2.0                        # held unless the rows reach a decade past the knee
second_slope_reached = true

[hcd.true]                           # a and P are held in the fit
a = 1.0e-4
P = 2
B = 2.0
P1 = 0.02
n1 = 0.5
P2 = 0.03
n2 = 0.1
S = -2.0
