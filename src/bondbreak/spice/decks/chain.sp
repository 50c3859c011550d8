* bondbreak timed path: {{title}}
*
* Measures, at each (input slew, load) point, the path delay of a chain of stages:
*   delay = t(out crosses 50 % of VDD) - t(in crosses 50 % of VDD),
* for a rising and then a falling input edge, each a straight ramp, rail to rail, lasting
* slew x {{derate}} / ({{hi_pct}} % - {{lo_pct}} %); the output carries the load, an ideal capacitor.
* Each stage's side inputs are tied to VPWR or VGND, the constants that sensitise the path: the same
* chain, slews and loads as the OpenSTA runs it is compared with. The output level is also read just
* before each input edge and at the end of each point: it must have settled at the rail the chain's
* sense gives, or the caller fails the run. Each point has its own edge times and stop time (from the
* OpenSTA arrival and output transition at that point).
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
