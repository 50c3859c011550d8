* An RC stage with the ports of a kit cell: R from A to Y; the deck's load capacitor is the C.
.subckt rc_stage A VGND VNB VPB VPWR Y
R1 A Y 10k
.ends
