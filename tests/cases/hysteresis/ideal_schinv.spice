* Ideal Schmitt inverter: Y = VPWR/2 * (1 - tanh(g*u)), u = A - c - w*(Y/VPWR - 1/2),
* with g = 200 /V, c = 0.3 V and w = 0.1 V. R and C give Y a 1 ns time constant.
.subckt lull_sc__schinv_1 A VGND VNB VPB VPWR Y
bout drive VGND v = v(VPWR, VGND) / 2 * (1 - tanh(200 * (v(A, VGND) - 0.3 - 0.1 * (v(Y, VGND) / v(VPWR, VGND) - 0.5))))
rout drive Y 1k
cout Y VGND 1p
.ends
