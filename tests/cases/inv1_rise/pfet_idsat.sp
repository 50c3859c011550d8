* pfet_01v8_hvt w=1 l=0.15 drive: |Id| at VGS = -1.8 V, VDS = -1.8 V and -0.9 V (tt, 25 C)
* Measures the drain current of single devices, one per variant, each with its own source
* supply so that i(Vs_k) is that device's current:
*   p0 bare (kit plain netlist)         p1 inv_1 extracted ad/as/pd/ps
*   p2 p1 + sa=sb=0.26 (um, inv_1 layout)  p3 p1 + sa=sb=0.26e-6 (the same in metres)
*   p4 CDL's sa=sb=0.265 sd=0.28        p5 inv_8 middle finger sa=1.52 sb=1.94 (um)
*   p6 pfet_01v8 (standard Vt) bare
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
VG g 0 0
VD d 0 0
Vs0 s0 0 1.8
Vs1 s1 0 1.8
Vs2 s2 0 1.8
Vs3 s3 0 1.8
Vs4 s4 0 1.8
Vs5 s5 0 1.8
Vs6 s6 0 1.8
Xp0 d g s0 s0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp1 d g s1 s1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
Xp2 d g s2 s2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 sa=0.26 sb=0.26
Xp3 d g s3 s3 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 sa=0.26e-6 sb=0.26e-6
Xp4 d g s4 s4 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 sa=0.265 sb=0.265 sd=0.28
Xp5 d g s5 s5 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.135 pd=1.27 ps=1.27 sa=1.52 sb=1.94
Xp6 d g s6 s6 sky130_fd_pr__pfet_01v8 w=1 l=0.15
.dc VD 0 0.9 0.9
.print dc i(Vs0) i(Vs1) i(Vs2) i(Vs3) i(Vs4) i(Vs5) i(Vs6)
.end
