* bondbreak input pin capacitance by small signal (second method): {{title}}
* Measures C(V) = |Im(I(VIN))| / (2 pi f x 1 V) at f = {{freq_hz}} Hz, the pin biased at V from 0 to VDD in {{steps}} steps
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temp_c}}
VPWR VPWR 0 {{vdd}}
VPB VPB 0 {{vdd}}
VGND VGND 0 0
VNB VNB 0 0
VIN {{pin}} 0 DC 0 AC 1
{{side_sources}}
XDUT {{ports}} {{subckt}}
CL {{output}} 0 {{load_pf}}p
.control
set noaskquit
{{points}}
.endc
.end
