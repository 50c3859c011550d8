* parameters of tt
.param vth_shift=0.01
+ tox_shift=0.02
