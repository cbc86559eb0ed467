* a netlist without the cell
.subckt lull_sc__inv_9 A VGND VNB VPB VPWR Y
.ends
