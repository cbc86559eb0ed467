* Two made-up cells for the threshold bench
.SUBCKT lulltest_inv A Y VPWR VGND VPB VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15
+ W=0.55 nf=1 m=1
.ENDS

.SUBCKT lulltest_nand2 A B Y VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O
XM1 Y A net1 VNB nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM2 net1 B VGND VNB nfet_01v8_lvt L=0.25 W=0.42 nf=1 m=1
XM3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XM4 Y B VPWR VPB pfet_01v8_lvt L=0.35 W=1 nf=1 m=2
XI1 A Y VPWR VGND VPB VNB lulltest_inv
.ENDS
