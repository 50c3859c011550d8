* bondbreak input pin capacitance: {{title}}
* Measures C = |charge from the pin's source over a ramp plus settle| / VDD, rise and fall, each ramp slew x derate / ({{hi_pct}} % - {{lo_pct}} %)
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temp_c}}
.param vdd={{vdd}} slew={{slew_ns}}n td={{td_ps}}p settle={{settle_ps}}p
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VIN {{pin}} 0 PWL(0 {{v_start}} {td} {{v_start}} {td + slew / {{ramp_share}}} {{v_end}}
+ {td + slew / {{ramp_share}} + settle} {{v_end}} {td + 2 * slew / {{ramp_share}} + settle} {{v_start}})
{{side_sources}}
XDUT {{ports}} {{subckt}}
CL {{output}} 0 {{load_pf}}p
.control
set noaskquit
let ramp = {{slew_ns}}e-9 / {{ramp_share}}
let t1 = {{td_ps}}e-12
let t2 = t1 + ramp + {{settle_ps}}e-12
let t3 = t2
let t4 = t3 + ramp + {{settle_ps}}e-12
tran {{step_ps}}p $&t4 0 {{step_ps}}p
meas tran q_first integ i(VIN) from=$&t1 to=$&t2
meas tran q_second integ i(VIN) from=$&t3 to=$&t4
echo PINCAP {{first_edge}} $&q_first
echo PINCAP {{second_edge}} $&q_second
.endc
.end
