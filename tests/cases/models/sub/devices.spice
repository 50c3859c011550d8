* the devices: dev_a reaches dev_base; dev_b and dev_unused are reached by nothing but a deck
.subckt dev_base d g s b
M1 d g s b nmos_model l=0.15 w=1
.ends dev_base

.model nmos_model nmos level=1
* a comment between a statement and its continuation line
+ vto={0.4 + vth_shift}

.subckt dev_a d g s b mult=1
X1 d g s b DEV_BASE
.ends dev_a

.subckt dev_b d g s b
.subckt inner d g s b
R1 d s 1k
.ends inner
X1 d g s b inner
.ends dev_b

.param after_devices=3

.subckt dev_unused d g s b
R1 d s 2k
.ends dev_unused
