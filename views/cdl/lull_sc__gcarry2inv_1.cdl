* written by python3 -m lullcarry.schematic from cells/lull_sc__gcarry2inv_1/lull_sc__gcarry2inv_1.sch
.subckt lull_sc__gcarry2inv_1 G1 P1 G0 P0 CIN VGND VNB VPB VPWR COUT_N
*.PININFO G1:I P1:I G0:I P0:I CIN:I VGND:B VNB:B VPB:B VPWR:B COUT_N:O
XMP1 pu1 G1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP2 COUT_N P1 pu1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP3 pu2 P0 pu1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP4 pu2 CIN pu1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP5 COUT_N G0 pu2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN1 COUT_N G1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 COUT_N P1 pd1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 pd1 G0 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN4 pd1 CIN pd2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN5 pd2 P0 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
