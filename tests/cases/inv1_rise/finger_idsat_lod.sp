* |Id| at |VGS| = |VDS| = 1.8 V of every finger of inv_1/2/4/8 with its layout SA/SB (LOD),
* and the same device with no SA/SB (the kit plain and the Magic-extracted netlists). tt, 25 C.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
VN vn 0 1.8
VP vp 0 0
VPS vps 0 1.8
Vp0_0 sp0_0 vps 0
Xp0_0 vp vp sp0_0 sp0_0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 
Vp1_0 sp1_0 vps 0
Xp1_0 vp vp sp1_0 sp1_0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.26 sb=0.26
Vp2_0 sp2_0 vps 0
Xp2_0 vp vp sp2_0 sp2_0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.26 sb=0.68
Vp2_1 sp2_1 vps 0
Xp2_1 vp vp sp2_1 sp2_1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.68 sb=0.26
Vp4_0 sp4_0 vps 0
Xp4_0 vp vp sp4_0 sp4_0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.26 sb=1.52
Vp4_1 sp4_1 vps 0
Xp4_1 vp vp sp4_1 sp4_1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.68 sb=1.1
Vp4_2 sp4_2 vps 0
Xp4_2 vp vp sp4_2 sp4_2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=1.1 sb=0.68
Vp4_3 sp4_3 vps 0
Xp4_3 vp vp sp4_3 sp4_3 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=1.52 sb=0.26
Vp8_0 sp8_0 vps 0
Xp8_0 vp vp sp8_0 sp8_0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.26 sb=3.2
Vp8_1 sp8_1 vps 0
Xp8_1 vp vp sp8_1 sp8_1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.68 sb=2.78
Vp8_2 sp8_2 vps 0
Xp8_2 vp vp sp8_2 sp8_2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=1.1 sb=2.36
Vp8_3 sp8_3 vps 0
Xp8_3 vp vp sp8_3 sp8_3 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=1.52 sb=1.94
Vp8_4 sp8_4 vps 0
Xp8_4 vp vp sp8_4 sp8_4 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=1.94 sb=1.52
Vp8_5 sp8_5 vps 0
Xp8_5 vp vp sp8_5 sp8_5 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=2.36 sb=1.1
Vp8_6 sp8_6 vps 0
Xp8_6 vp vp sp8_6 sp8_6 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=2.78 sb=0.68
Vp8_7 sp8_7 vps 0
Xp8_7 vp vp sp8_7 sp8_7 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=3.2 sb=0.26
Vn0_0 sn0_0 0 0
Xn0_0 vn vn sn0_0 sn0_0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 
Vn1_0 sn1_0 0 0
Xn1_0 vn vn sn1_0 sn1_0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.26 sb=0.26
Vn2_0 sn2_0 0 0
Xn2_0 vn vn sn2_0 sn2_0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.26 sb=0.68
Vn2_1 sn2_1 0 0
Xn2_1 vn vn sn2_1 sn2_1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.68 sb=0.26
Vn4_0 sn4_0 0 0
Xn4_0 vn vn sn4_0 sn4_0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.26 sb=1.52
Vn4_1 sn4_1 0 0
Xn4_1 vn vn sn4_1 sn4_1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.68 sb=1.1
Vn4_2 sn4_2 0 0
Xn4_2 vn vn sn4_2 sn4_2 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=1.1 sb=0.68
Vn4_3 sn4_3 0 0
Xn4_3 vn vn sn4_3 sn4_3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=1.52 sb=0.26
Vn8_0 sn8_0 0 0
Xn8_0 vn vn sn8_0 sn8_0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.26 sb=3.2
Vn8_1 sn8_1 0 0
Xn8_1 vn vn sn8_1 sn8_1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.68 sb=2.78
Vn8_2 sn8_2 0 0
Xn8_2 vn vn sn8_2 sn8_2 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=1.1 sb=2.36
Vn8_3 sn8_3 0 0
Xn8_3 vn vn sn8_3 sn8_3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=1.52 sb=1.94
Vn8_4 sn8_4 0 0
Xn8_4 vn vn sn8_4 sn8_4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=1.94 sb=1.52
Vn8_5 sn8_5 0 0
Xn8_5 vn vn sn8_5 sn8_5 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=2.36 sb=1.1
Vn8_6 sn8_6 0 0
Xn8_6 vn vn sn8_6 sn8_6 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=2.78 sb=0.68
Vn8_7 sn8_7 0 0
Xn8_7 vn vn sn8_7 sn8_7 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=3.2 sb=0.26
.op
.print dc i(Vp0_0) i(Vp1_0) i(Vp2_0) i(Vp2_1) i(Vp4_0) i(Vp4_1) i(Vp4_2) i(Vp4_3) i(Vp8_0) i(Vp8_1) i(Vp8_2) i(Vp8_3) i(Vp8_4) i(Vp8_5) i(Vp8_6) i(Vp8_7) i(Vn0_0) i(Vn1_0) i(Vn2_0) i(Vn2_1) i(Vn4_0) i(Vn4_1) i(Vn4_2) i(Vn4_3) i(Vn8_0) i(Vn8_1) i(Vn8_2) i(Vn8_3) i(Vn8_4) i(Vn8_5) i(Vn8_6) i(Vn8_7)
.control
op
print abs(i(Vp0_0)) abs(i(Vp1_0)) abs(i(Vp2_0)) abs(i(Vp2_1)) abs(i(Vp4_0)) abs(i(Vp4_1)) abs(i(Vp4_2)) abs(i(Vp4_3)) abs(i(Vp8_0)) abs(i(Vp8_1)) abs(i(Vp8_2)) abs(i(Vp8_3)) abs(i(Vp8_4)) abs(i(Vp8_5)) abs(i(Vp8_6)) abs(i(Vp8_7)) abs(i(Vn0_0)) abs(i(Vn1_0)) abs(i(Vn2_0)) abs(i(Vn2_1)) abs(i(Vn4_0)) abs(i(Vn4_1)) abs(i(Vn4_2)) abs(i(Vn4_3)) abs(i(Vn8_0)) abs(i(Vn8_1)) abs(i(Vn8_2)) abs(i(Vn8_3)) abs(i(Vn8_4)) abs(i(Vn8_5)) abs(i(Vn8_6)) abs(i(Vn8_7))
.endc
.end
