* bondbreak driver chain DC sweep: {{title}}
* Measures vth and vdsat of one NMOS finger over VGS from 0 to {{vdd}} V in {{step_v}} V steps at VDS = {{vdd}} V
.lib "{{model_lib}}" {{section}}
.temp {{temp_c}}
VD d 0 {{vdd}}
VG g 0 0
XM1 d g 0 0 {{model}} {{params}}
.control
set noaskquit
save {{vectors}}
dc VG 0 {{vdd}} {{step_v}}
wrdata drivers_dc.data {{vectors}}
.endc
.end
