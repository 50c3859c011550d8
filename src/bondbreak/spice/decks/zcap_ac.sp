* bondbreak three-state output capacitance, driver off, by small signal (second method): {{title}}
* Measures C(V) = |Im(I(VZ))| / (2 pi f x 1 V) at f = {{freq_hz}} Hz, {{output}} biased at V from 0 to VDD in {{steps}} steps, {{enable}} holding the driver off
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temp_c}}
VPWR VPWR 0 {{vdd}}
VPB VPB 0 {{vdd}}
VGND VGND 0 0
VNB VNB 0 0
VZ {{output}} 0 DC 0 AC 1
{{side_sources}}
XDUT {{ports}} {{subckt}}
.control
set noaskquit
{{points}}
.endc
.end
