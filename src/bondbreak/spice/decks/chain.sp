* bondbreak timed path: {{title}}
* Measures delay = t(out 50 % of VDD) - t(in 50 % of VDD), for a rising then a falling input, each a rail-to-rail ramp of slew x {{derate}} / ({{hi_pct}} % - {{lo_pct}} %)
.lib "{{model_lib}}" {{section}}
{{includes}}
.temp {{temp_c}}
.param vdd={{vdd}} slew={{slew0_ns}}n cload={{load0_pf}}p trise={{t_rise_ns}}n tfall={{tfall0_ns}}n
VPWR VPWR 0 {vdd}
VGND VGND 0 0
VIN in 0 PWL(0 0 {trise} 0 {trise + slew / {{ramp_share}}} {vdd}
+ {tfall} {vdd} {tfall + slew / {{ramp_share}}} 0)
{{instances}}
CL out 0 {cload}
.control
set noaskquit
{{points}}
.endc
.end
