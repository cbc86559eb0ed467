* Ideal two-input Schmitt nand: each input sees its own window, A with w = 0.1 V
* and B with w = 0.06 V, both about c = 0.3 V with g = 200 /V.
.subckt made_up_schnand2 A B VGND VNB VPB VPWR Y
bout drive VGND v = v(VPWR, VGND) / 2 * (1 - tanh(200 * min(v(A, VGND) - 0.3 - 0.1 * (v(Y, VGND) / v(VPWR, VGND) - 0.5), v(B, VGND) - 0.3 - 0.06 * (v(Y, VGND) / v(VPWR, VGND) - 0.5))))
rout drive Y 1k
cout Y VGND 1p
.ends
