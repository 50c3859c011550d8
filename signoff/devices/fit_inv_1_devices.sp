* inv_1's own devices, nfet_01v8 and pfet_01v8_hvt, with width and length parameters: the cell through
* which `bondbreak fit synthetic` takes each stress row's Vth and VDSAT under `signoff run`
.subckt fit_nfet_01v8 d g s b w=1 l=1
XM1 d g s b sky130_fd_pr__nfet_01v8 W={w} L={l}
.ends fit_nfet_01v8
.subckt fit_pfet_01v8_hvt d g s b w=1 l=1
XM1 d g s b sky130_fd_pr__pfet_01v8_hvt W={w} L={l}
.ends fit_pfet_01v8_hvt
.subckt fit_inv_1_devices dn gn dp gp vpwr vgnd
XN dn gn vgnd vgnd fit_nfet_01v8 w=0.65 l=0.15
XP dp gp vpwr vpwr fit_pfet_01v8_hvt w=1 l=0.15
.ends fit_inv_1_devices
