* bondbreak stress bench: {{title}}
* Measures each transistor's vg, vd, vs, vth and vdsat over a walk of {{n_edges}} edges (edge k: at k x {{edge_ns}} ns + {{pre_ps}} ps one input ramps in {{slew_ns}} ns x {{derate}} / ({{hi_pct}} % - {{lo_pct}} %)), then at one .op per input state
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temp_c}}
VPWR VPWR 0 {{vdd}}
VPB VPB 0 {{vdd}}
VGND VGND 0 0
VNB VNB 0 0
{{input_sources}}
XDUT {{ports}} {{subckt}}
CL {{output}} 0 {{load_pf}}p
{{keeper}}
.control
set noaskquit
save {{vectors}}
tran {{step_ps}}p {{stop_ns}}n 0 {{step_ps}}p
wrdata stress.data {{vectors}}
{{ops}}
.endc
.end
