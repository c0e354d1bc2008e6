* sky130_fd_sc_hd__clkinv_8 pin order, no devices
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
.ends
