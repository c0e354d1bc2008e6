* a test cell
.subckt tcell A B VGND VNB VPB VPWR Y
X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.5f
.ends
