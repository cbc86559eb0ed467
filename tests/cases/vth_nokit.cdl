* A device of a kit that the bench does not know
.SUBCKT lulltest_nokit A Y VGND VNB
XM1 Y A VGND VNB nokit__nfet L=0.15 W=0.42 nf=1 m=1
.ENDS
