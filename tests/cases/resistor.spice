.subckt r A VGND VNB VPB VPWR Y
X0 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Y1 Y 12.5
C0 Y VGND 1f
.ends
