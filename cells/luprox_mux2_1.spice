* luprox_mux2_1: Y = (A0&!S) | (A1&S)
.subckt luprox_mux2_1 A0 A1 S VGND VNB VPB VPWR Y
* input inverters
XN0 a0_n A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP0 a0_n A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 a1_n A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP1 a1_n A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 s_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP2 s_n S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* transmission gates: a0_n passes with S low, a1_n with S high
XN3 mid s_n a0_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP3 mid S a0_n VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 mid S a1_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP4 mid s_n a1_n VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter
XN5 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP5 Y mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends luprox_mux2_1
