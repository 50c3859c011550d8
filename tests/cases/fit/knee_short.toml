# Data that stop before the second slope, on inv_1's own devices (NMOS W 0.65 um, PMOS W 1 um, L 0.15
# um). HCD AGE reaches about 240 V^2 s against a knee at 1e8; NBTI's A t_eff^n reaches 2.5 % of N0.
# The fit leaves out P2, n2 and S, and N0 and S, and writes a one-slope profile.

[hcd]
device = "nfet_01v8"
w_um = 0.65
l_um = 0.15
temp_c = [25.0]
vgs_v = [1.2, 1.5, 1.8]
vds_v = [1.2, 1.5, 1.8]              # each with every vgs_v
t_s = [1.0, 3.1623, 10.0, 31.623, 100.0, 316.23, 1000.0, 3162.3, 1.0e4, 3.1623e4, 1.0e5]
sigma = 0.03
S_held = -4.0                        # held unless the rows reach a decade past the knee
second_slope_reached = false

[hcd.true]
a = 1.0e-4
P = 2
B = 2.0
P1 = 6.0e-3                          # about 30 mV at AGE 26 V^2 s
n1 = 0.5
P2 = 9.51                            # the knee (P2 / P1)^(1 / (n1 - n2)) at 1e8 V^2 s
n2 = 0.1
S = -4.0

[nbti]
device = "pfet_01v8_hvt"
w_um = 1.0
l_um = 0.15
temp_c = [25.0, 85.0, 125.0]
vgs_v = 1.8
t_s = [1.0, 3.1623, 10.0, 31.623, 100.0, 316.23, 1000.0, 3162.3, 1.0e4, 3.1623e4, 1.0e5]
sigma = 0.03
S_held = -4.0                        # held unless the rows reach a decade past the knee
n_free = false
second_slope_reached = false

[nbti.true]
A = 1.5e-3
n = 0.17
N0 = 0.5
S = -4.0
Ea_eV = 0.1
T_ref_c = 25.0
