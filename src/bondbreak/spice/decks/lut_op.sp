* bondbreak device table check: {{title}}
*
* Measures direct operating points of one device (W = {{w_um}} um, source and body at 0 V) at the unseen bias
* points of `bondbreak lut check`: for each point, alterparam L + reset, option temp, the gate and drain
* sources set to VGS and VDS, `op`, and the device's own @m...[id], [vth], [vdsat], [gm] and [gds]
* printed as p<k>_<quantity> = value. The models: the kit's section; under `signoff run`, its header,
* and the device through the cell of signoff's netlist (signoff/devices/lut_<device>.sp).
{{models}}
.param lval={{l0_um}}
VG g 0 0
VD d 0 0
VB b 0 0
{{dut}}
.control
set noaskquit
{{points}}
.endc
.end
