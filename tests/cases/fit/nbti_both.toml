# NBTI data that reach saturation: t_eff from 1 s to 2.7e6 s at 25 C, the knee (N0 / A)^(1/n) at 3.8e4 s.

[nbti]
device = "pfet_01v8"
w_um = 1.0
l_um = 0.15
temp_c = [25.0, 85.0, 125.0]
vgs_v = 1.8                          # |VGS|, one a file
t_s = [1.0, 3.1623, 10.0, 31.623, 100.0, 316.23, 1000.0, 3162.3, 1.0e4, 3.1623e4, 1.0e5,
       3.1623e5, 1.0e6]
sigma = 0.03
S_held = -2.0                        # held unless the rows reach a decade past the knee
n_free = false
second_slope_reached = true

[nbti.true]                          # n, Ea_eV and T_ref_c are held in the fit
A = 5.0e-3
n = 0.17
N0 = 0.03
S = -2.0
Ea_eV = 0.1
T_ref_c = 25.0
