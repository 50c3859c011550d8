* bondbreak three_state_enable: {{title}}
* Measures, {{pin}} {{input_edge}}: delay = t({{output}} {{out_pct}} %) - t({{pin}} {{in_pct}} %); transition = {{lo_pct}}-{{hi_pct}} % output time / {{derate}}; {{output}} starts within {{start_pct}} % of VDD of the other rail; ramp slew x {{derate}} / ({{hi_pct}} % - {{lo_pct}} %)
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temp_c}}
.param vdd={{vdd}} slew={{slew0_ns}}n cload={{load0_pf}}p td={{td_ps}}p
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VIN {{pin}} 0 PWL(0 {{v_start}} {td} {{v_start}} {td + slew / {{ramp_share}}} {{v_end}})
{{side_sources}}
XDUT {{ports}} {{subckt}}
CL {{output}} 0 {cload}
.ic v({{output}})={{z_start}}
.control
set noaskquit
{{points}}
.endc
.end
