* The subcircuit line is right, and its body calls a device that nothing defines.
.subckt lull_sc__schinv_1 A VGND VNB VPB VPWR Y
xbody Y A VPWR VGND nokit_inverter
.ends lull_sc__schinv_1
