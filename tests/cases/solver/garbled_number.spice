* luprox_bad_1: Y = !A
.subckt luprox_bad_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends luprox_bad_1
