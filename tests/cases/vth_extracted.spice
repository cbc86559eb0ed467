* lulltest_inv, in the form of an extracted netlist
.subckt lulltest_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.109 pd=1.36 as=0.109 ps=1.36 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 1.9529e-16
R0 Y Y__1 12.5
.ends
