* bondbreak device drive: {{title}}
* Measures |Id| of each transistor, fresh and aged, at |VGS| = |VDS| = VDD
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
