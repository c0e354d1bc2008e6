* a comment
.SUBCKT t A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26
* a comment between a line and its continuation
+ w = 0.5u l=150n ; inline comment
C0 A Y 0.1f
R1 Y Y2 10
.model dummy d
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ inline comment
.ENDS t
