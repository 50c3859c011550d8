* bondbreak three_state_disable: {{title}}
* Measures {{transition}}, {{pin}} {{input_edge}}: delay = t({{output}} moved {{share_pct}} % of VDD from its driven level) - t({{pin}} {{in_pct}} %); moved = {{share_pct}}-{{far_pct}} % moved time; R_PULL {{r_pull_ohm}} ohm to ({{pull_rail}}, {{v_pull}} V); driven within {{driven_pct}} % of VDD of a rail; ramp slew x {{derate}} / ({{hi_pct}} % - {{lo_pct}} %)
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
VPULL pull_rail 0 {{v_pull}}
RPULL {{output}} pull_rail {{r_pull_ohm}}
.control
set noaskquit
{{points}}
.endc
.end
