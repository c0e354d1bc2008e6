.subckt u VGND VNB VPB VPWR Y m z
Xf1 f VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xf2 f VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X0 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y f VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 m f VPWR VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 z VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
