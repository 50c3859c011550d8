* bondbreak driver chain: {{title}}
* Measures vg, vd, vs, vth and vdsat of every transistor of the pre-driver and the main driver over the input's rising and falling edge (windows of {{window_ns}} ns, each ramp {{ramp_ns}} ns), then at one .op per input level
.lib "{{model_lib}}" {{section}}
{{includes}}
.temp {{temp_c}}
VPWR VPWR 0 {{vdd}}
VPB VPB 0 {{vdd}}
VGND VGND 0 0
VNB VNB 0 0
{{input_source}}
XPRE {{pre_ports}} {{pre_cell}}
XMAIN {{main_ports}} {{main_cell}}
CL {{output}} 0 {{load_pf}}p
.control
set noaskquit
save {{vectors}}
tran {{step_ps}}p {{stop_ns}}n 0 {{step_ps}}p
wrdata drivers.data {{vectors}}
{{ops}}
.endc
.end
