# nbti_both with sigma written as a word: the case reader must stop naming it

[nbti]
device = "pfet_01v8"
w_um = 1.0
l_um = 0.15
temp_c = [25.0]
vgs_v = 1.8
t_s = [1.0, 10.0, 100.0, 1000.0]
sigma = "three percent"
S_held = -2.0                        # held unless the rows reach a decade past the knee
n_free = false
second_slope_reached = true

[nbti.true]
A = 5.0e-3
n = 0.17
N0 = 0.03
S = -2.0
Ea_eV = 0.1
T_ref_c = 25.0
