* bondbreak timed path: {{title}}
*
* Measures the path delay of a chain of cells, input 50 % to output 50 % of VDD, for a rising and then
* a falling input edge: each a straight ramp, rail to rail, lasting {{slew_ns}} ns x {{derate}} /
* ({{hi_pct}} % - {{lo_pct}} %); the output carries {{load_pf}} pF. The same chain, slew and load as
* the OpenSTA run it is compared with.
.lib "{{model_lib}}" {{section}}
{{includes}}
.temp {{temp_c}}
VPWR VPWR 0 {{vdd}}
VGND VGND 0 0
VIN in 0 PWL(0 0 {{t_rise_ns}}n 0 {{t_rise_end_ns}}n {{vdd}} {{t_fall_ns}}n {{vdd}} {{t_fall_end_ns}}n 0)
{{instances}}
CL out 0 {{load_pf}}p
.control
set noaskquit
tran {{step_ps}}p {{stop_ns}}n 0 {{step_ps}}p
meas tran d_rise trig v(in) val={{half}} rise=1 targ v(out) val={{half}} cross=1
meas tran d_fall trig v(in) val={{half}} fall=1 targ v(out) val={{half}} cross=2
echo BBCHAIN rise $&d_rise
echo BBCHAIN fall $&d_fall
.endc
.end
