* sky130_fd_sc_hd__nand2_1 pin order, no devices
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
