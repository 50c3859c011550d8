* sky130_fd_pr__nfet_01v8, its width and length parameters: the cell through which `bondbreak fit`, under
* `signoff run`, takes each stress row's Vth and VDSAT at the row's own W and L.
.subckt fit_nfet_01v8 d g s b w=1 l=1
XM1 d g s b sky130_fd_pr__nfet_01v8 W={w} L={l}
.ends fit_nfet_01v8
