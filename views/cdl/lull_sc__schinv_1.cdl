* written by python3 -m lullcarry.schematic from cells/lull_sc__schinv_1/lull_sc__schinv_1.sch
.subckt lull_sc__schinv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP2 Y A p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP3 VGND Y p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 VPWR Y n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
