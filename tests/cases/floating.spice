* template filled by test_stress.py, which drops this line
.subckt t A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n1 {gate} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xf1 f VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xf2 f VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
