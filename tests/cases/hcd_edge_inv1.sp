* HCD age of one falling edge of sky130_fd_sc_hd__inv_1's NMOS X0, integrated by ngspice
*
* Measures AGE_edge = integral of Rage(t) dt over the edge's window [0, {{window_ns}} ns], with
*   Rage = a (VGS - Vth)^P exp(B (VDS - VDSAT))   while VDS > VDSAT, else 0
* ("Transistor Degradations in Very Large-Scale-Integrated CMOS Technologies", Section 2.4.2, Eq. 9),
* a = {{a}}, P = {{P}}, B = {{B}}. As in bondbreak.aging.rates.hcd_rate: the drain is the higher-potential
* of X0's channel terminals Y and VGND, VGS and VDS are taken from the lower one, VGS - Vth counts as 0
* when negative, and Vth and VDSAT are the magnitudes of the BSIM4 device's own vth and vdsat.
* Printed as the line `HCD_AGE_NGSPICE <AGE_edge>`.
*
* Rage is a vector made with `let` in .control, not a B source: ngspice-45 cannot read a device's
* vth or vdsat inside a B-source expression (numparam takes `@m.xdut.x0...[vth]` for an undefined
* parameter and stops). `meas tran ... integ` then integrates that vector over the window.
*
* The edge: the extracted inv_1 at {{vdd}} V, {{section}}, {{temp_c}} C; A rises rail to rail in one
* straight ramp from {{pre_ns}} ns to {{ramp_end_ns}} ns ({{slew_ns}} ns 20-80 % slew, ramp = slew / 0.6);
* Y, loaded with {{load_ff}} fF, falls through X0; the window runs on 1 ns after the ramp for Y to settle.
* Written to edge.data (wrdata, time and value per vector): X0's gate v(a), drain v(y), source
* v(vgnd), vth and vdsat, the inputs of the Python integral of the same Rage.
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
let vds = abs(v(y) - v(vgnd))
let vlow = (v(y) + v(vgnd) - vds) / 2
let over = v(a) - vlow - abs(@m.xdut.x0.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xdut.x0.msky130_fd_pr__nfet_01v8[vdsat])
let rage = {{a}} * (over * pos(over)) ^ {{P}} * exp({{B}} * (vds - vdsat)) * pos(vds - vdsat)
meas tran age_edge integ rage from=0 to={{window_ns}}n
echo "HCD_AGE_NGSPICE $&age_edge"
wrdata edge.data v(a) v(y) v(vgnd) @m.xdut.x0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.x0.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
