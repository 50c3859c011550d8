* Second review, case 3: nfet_01v8, W 1 um, L 0.15 um, VGS 1.8 V, id at VDS = 0 .. 30 mV in 5 mV steps.
* Input for the LUT's first-VDS-interval test (the LUT is not built yet): a cubic in asinh(id / 1 nA)
* through the 0, 10, 20, 30 mV points must give id at 5 mV within 5 %.
* Run with the kit's combined model library in place of MODELS and its spinit as .spiceinit.
.lib "MODELS" tt
.temp 25
VG g 0 1.8
VD d 0 0
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
set noaskquit
dc VD 0 0.03 0.005
let id = -i(VD)
print v(d) id
.endc
.end
