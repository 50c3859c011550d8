* Dynamic-stress classes of one falling output edge of sky130_fd_sc_hd__inv_1's NMOS X0
*
* Writes X0's gate v(a), drain v(y), source v(vgnd), vth and vdsat over the edge's window
* [0, {{window_ns}} ns] at steps of {{step_ps}} ps to edge.data, from which the test takes each
* instant's class (VGS/VDS against r_h, r_e and v_h where VDS > VDSAT and VGS > Vth) by its own numpy
* integral.
*
* The edge: the extracted inv_1 at {{vdd}} V, {{section}}, {{temp_c}} C; A rises rail to rail in one
* straight ramp from {{pre_ns}} ns to {{ramp_end_ns}} ns ({{slew_ns}} ns 20-80 % slew, ramp = slew / 0.6);
* Y, loaded with {{load_ff}} fF, falls through X0; the window runs on 1 ns after the ramp.
.lib "{{model_lib}}" {{section}}
.include "{{netlist}}"
.temp {{temp_c}}
VPWR VPWR 0 {{vdd}}
VPB VPB 0 {{vdd}}
VGND VGND 0 0
VNB VNB 0 0
VA A 0 PWL(0 0 {{pre_ns}}n 0 {{ramp_end_ns}}n {{vdd}})
XDUT A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
CL Y 0 {{load_ff}}f
.control
set noaskquit
save v(a) v(y) v(vgnd) @m.xdut.x0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.x0.msky130_fd_pr__nfet_01v8[vdsat]
tran {{step_ps}}p {{window_ns}}n 0 {{step_ps}}p
wrdata edge.data v(a) v(y) v(vgnd) @m.xdut.x0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.x0.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
