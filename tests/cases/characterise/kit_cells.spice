* made-up kit cells for the catalogue tests; only the port lines are read
.subckt test_xor2 A B VGND VNB VPB VPWR X
.ends
.subckt test_conb VGND VNB VPB VPWR HI LO
.ends
.subckt test_fa A B CIN VGND VNB VPB VPWR COUT SUM
.ends
.subckt test_dff CLK D VGND VNB VPB VPWR Q
.ends
