* bondbreak device table check: {{title}}
* Measures one device's own id, vth, vdsat, gm and gds by .op at each unseen bias point (W = {{w_um}} um, source and body at 0 V)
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
