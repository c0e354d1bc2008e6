* template filled by test_characterize.py, which drops this line
* an inverter whose helper pull-up is gated by A behind a 2 ns RC: the inner node d
* keeps the previous edge's level long after the edge, as a pMOS stack's inner nodes do
.subckt slowinv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=0.15
Rd A d 100k
Cd d VGND 20f
XH Y d VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
{extra}
.ends
