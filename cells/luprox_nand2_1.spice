* luprox_nand2_1: Y = !(A & B)
.subckt luprox_nand2_1 A B VGND VNB VPB VPWR Y
XN0 Y A net1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN1 net1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends luprox_nand2_1
