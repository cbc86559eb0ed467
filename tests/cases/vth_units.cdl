* A device width written with a unit suffix
.SUBCKT lulltest_units A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42u nf=1 m=1
.ENDS
