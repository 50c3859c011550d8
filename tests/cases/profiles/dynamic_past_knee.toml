# A profile written for the dynamic-stress correction: the mission of profiles/ci.toml with an HCD shift
# whose knee lies more than a decade of AGE below inv_1's NMOS, so that Eq. 11 saturates there and the
# neutralised share loses that saturation. Illustrative parameters: the kit ships no ageing data.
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

[hci]
a = 1.0
P = 2
B = 2.0

[hci.shift]
P1 = 3.1e-4                    # about 150 mV by the first term alone on inv_1's NMOS
n1 = 0.5
P2 = 0.0122                    # knee near AGE = 1e4 V^2 s
n2 = 0.1
S = -2.0

[hci.dynamic]                  # the classes of the second seed's dynamic stressing, scaled to 1.8 V
r_h = 0.5                      # hot holes: VGS near Vth under a high drain
r_e = 1.0                      # hot electrons: VGS at or above VDS
v_h = 1.2                      # the hole effects fade below two thirds of the supply

[nbti]
A = 1.5e-3
n = 0.17
N0 = 0.5
S = -2.0
Ea_eV = 0.1
T_ref_c = 25
