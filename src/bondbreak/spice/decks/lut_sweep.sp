* bondbreak device table: {{title}}
* Measures the device's own @m...[id], [vth], [vdsat], [gm], [gds] (never a source's current, which carries gmin's) over VGS x VDS ({{sign_words}}) at each L and T, and at the exported temperatures again with the body {{vsb}} V reverse-biased
.lib "{{model_lib}}" {{section}}
.param lval={{l0_um}}
VG g 0 0
VD d 0 0
VB b 0 0
XM1 d g 0 b sky130_fd_pr__{{device}} W={{w_um}} L={lval}
.control
set noaskquit
{{sweeps}}
.endc
.end
