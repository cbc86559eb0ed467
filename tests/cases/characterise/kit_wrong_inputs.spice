* a made-up kit netlist whose xor2 has a third input that its function does not use; only the port line is read
.subckt test_xor2 A B C VGND VNB VPB VPWR X
.ends
