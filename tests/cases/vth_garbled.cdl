* A device line with three terminals
.SUBCKT lulltest_garbled A Y VGND VNB
XM1 Y A VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ENDS
