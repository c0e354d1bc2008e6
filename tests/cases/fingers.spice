.subckt t A VGND VNB VPB VPWR Y
X10 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
