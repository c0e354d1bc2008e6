* a nand2_1 netlist whose subckt is named for another cell
.subckt sky130_fd_sc_hd__nand2_2 A B VGND VNB VPB VPWR Y
.ends
