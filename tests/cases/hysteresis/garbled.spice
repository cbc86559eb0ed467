.subckt lull_sc__schinv_1 A VGND VNB VPB VPWR Y
XQ1 Y A VGND no_such_model_here
.ends
