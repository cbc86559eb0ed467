* sky130_fd_sc_hd__dfrtp_1 cut off before its .ends, with a device line that has no model
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q CLK VGND VNB w=0.42 l=0.15
