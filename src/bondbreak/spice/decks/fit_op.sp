* bondbreak fit operating points: {{title}}
* Measures one device's own vth and vdsat by .op at each stress row's W, L, temperature and bias (source and body at 0 V)
{{models}}
.param wval={{w0_um}} lval={{l0_um}}
VG g 0 0
VD d 0 0
VB b 0 0
{{dut}}
.control
set noaskquit
{{points}}
.endc
.end
