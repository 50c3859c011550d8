* bondbreak device table: {{title}}
*
* Measures one device's own operating point over a grid of VGS and VDS at each length and temperature.
* The device: W = {{w_um}} um, source at 0 V, body at VB (0 V but where below); the gate and drain
* sources sweep VGS and VDS (nested .dc: VDS inner, VGS outer; {{sign_words}}) for each length L and
* temperature T in turn (alterparam + reset, then option temp). Written per (L, T) and VDS segment to
* lut_<l>_<t>_<segment>.raw: v(g) and v(d), and the device's own operating point, @m...[id], [vth], [vdsat], [gm] and [gds]: never a source's current,
* which carries gmin's (design review D5). ngspice gives a PMOS's id, vth and vdsat positive (D6).
* At the temperatures exported for pygmid, the same sweeps are run again with the body moved by
* {{vsb}} V away from the source (reverse bias) to lut_<l>_<t>_<segment>_vsb.raw.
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
