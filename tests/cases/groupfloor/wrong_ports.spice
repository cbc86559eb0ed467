* lull_sc__suminv_1 with CIN named C
.subckt lull_sc__gcarry2inv_1 G1 P1 G0 P0 CIN VGND VNB VPB VPWR COUT_N
X0 COUT_N G1 VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0882 pd=0.91 as=0.16695 ps=1.79 w=0.63 l=0.15
X1 COUT_N G1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 CIN P0 7.493e-17
Cw1 COUT_N VGND 9.053e-17
.ends

.subckt lull_sc__majinv_1 A B CIN VGND VNB VPB VPWR
+ COUT_N
X0 COUT_N A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0882 pd=0.91 as=0.16695 ps=1.79 w=0.63 l=0.15
X1 COUT_N A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 A B 5.1e-17
.ends

.subckt lull_sc__suminv_1 A B C COUT_N VGND VNB VPB VPWR SUM_N
X0 SUM_N A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0882 pd=0.91 as=0.16695 ps=1.79 w=0.63 l=0.15
X1 SUM_N A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Rw0 SUM_N SUM_N__1 12.5
.ends
