* a second library whose section the first reads by .lib
.lib extra
.param extra_param=5
.subckt dev_extra a b
R1 a b 1k
.ends dev_extra
.endl extra
