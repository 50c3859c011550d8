# mission for the fit tests: a whole profile whose [hci], [hci.shift] and [nbti] a fit replaces

[mission]
vdd = 1.8
temp_c = 85
years = 10
clock_mhz = 50
activity = 0.1
signal_probability = 0.5
input_slew_ns = 0.1
load_pf = 0.01
timing_corners = ["tt_025C_1v80"]

[hci]                          # Eq. 9
a = 1.0e-4
P = 2
B = 2.0

[hci.shift]                    # Eq. 11
P1 = 6.0e-3
n1 = 0.5
P2 = 9.51
n2 = 0.1
S = -4.0

[nbti]
A = 1.5e-3
n = 0.17
N0 = 0.5
S = -4.0
Ea_eV = 0.1
T_ref_c = 25
