* A known 5 fF capacitor on A in place of a cell; Y is tied to ground through 1 kohm.
.subckt cap_stage A VGND VNB VPB VPWR Y
C1 A VGND 5f
R1 Y VGND 1k
.ends
