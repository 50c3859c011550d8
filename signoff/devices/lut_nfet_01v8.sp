* sky130_fd_pr__nfet_01v8 at W = 1 um, its length a parameter: the cell through which `bondbreak lut check`,
* as the command of a bench of signoff/devices.toml, runs the direct operating points.
.subckt lut_nfet_01v8 d g s b l=1
XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L={l}
.ends lut_nfet_01v8
