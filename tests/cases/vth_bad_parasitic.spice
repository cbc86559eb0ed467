* a capacitor without its value
.subckt lulltest_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 A
.ends
