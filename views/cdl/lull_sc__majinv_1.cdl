* written by python3 -m lullcarry.schematic from cells/lull_sc__majinv_1/lull_sc__majinv_1.sch
.subckt lull_sc__majinv_1 A B CIN VGND VNB VPB VPWR COUT_N
*.PININFO A:I B:I CIN:I VGND:B VNB:B VPB:B VPWR:B COUT_N:O
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP2 COUT_N B p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP5 COUT_N CIN p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN2 COUT_N B n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN5 COUT_N CIN n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
