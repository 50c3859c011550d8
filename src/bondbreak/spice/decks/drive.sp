* bondbreak device drive: {{title}}
*
* Measures, for every transistor of the cell, fresh and aged: |Id| at |VGS| = |VDS| = VDD.
* NMOS: gate and first terminal at VDD, third terminal and bulk at 0.
* PMOS: gate and first terminal at 0, third terminal and bulk at VDD.
* The aged copy's gate is fed through its own gate source, at the value the aged netlist holds.
.lib "{{model_lib}}" {{section}}
.temp {{temp_c}}
VHI hi 0 {{vdd}}
VLO lo 0 0
{{devices}}
.control
set noaskquit
op
{{prints}}
.endc
.end
