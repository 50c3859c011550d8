* bondbreak three-state output capacitance, driver off, by charge over swing: {{title}}
* Measures C = |charge from {{output}}'s source over a ramp plus settle| / VDD, rise and fall, {{enable}} holding the driver off, each ramp slew x {{derate}} / ({{hi_pct}} % - {{lo_pct}} %)
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temp_c}}
.param vdd={{vdd}} slew={{slew_ns}}n td={{td_ps}}p settle={{settle_ps}}p
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VZ {{output}} 0 PWL(0 0 {td} 0 {td + slew / {{ramp_share}}} {vdd}
+ {td + slew / {{ramp_share}} + settle} {vdd} {td + 2 * slew / {{ramp_share}} + settle} 0)
{{side_sources}}
XDUT {{ports}} {{subckt}}
.control
set noaskquit
let ramp = {{slew_ns}}e-9 / {{ramp_share}}
let t1 = {{td_ps}}e-12
let t2 = t1 + ramp + {{settle_ps}}e-12
let t3 = t2
let t4 = t3 + ramp + {{settle_ps}}e-12
tran {{step_ps}}p $&t4 0 {{step_ps}}p
meas tran q_rise integ i(VZ) from=$&t1 to=$&t2
meas tran q_fall integ i(VZ) from=$&t3 to=$&t4
echo ZCAP rise $&q_rise
echo ZCAP fall $&q_fall
.endc
.end
