* a nand2_1 subckt with a third input that the instance cannot connect
.subckt sky130_fd_sc_hd__nand2_1 A B C VGND VNB VPB VPWR Y
.ends
