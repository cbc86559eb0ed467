* written by python3 -m lullcarry.schematic from cells/lull_sc__suminv_1/lull_sc__suminv_1.sch
.subckt lull_sc__suminv_1 A B CIN COUT_N VGND VNB VPB VPWR SUM_N
*.PININFO A:I B:I CIN:I COUT_N:I VGND:B VNB:B VPB:B VPWR:B SUM_N:O
XMP5 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP6 p2 B p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP7 SUM_N CIN p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1 p3 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP2 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP3 p3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP4 SUM_N COUT_N p3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN5 SUM_N CIN n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN6 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN7 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN4 SUM_N COUT_N n3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1 n3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 n3 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
