* Written for bondbreak's tests: subcircuit port lines only (no devices), for the chain deck writer.
* nor3_1 and inv_1 have the kit's port order; mux2i_2's ports are deliberately in another order.
.subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__mux2i_2 Y VPWR S VNB A1 VGND A0 VPB
.ends
