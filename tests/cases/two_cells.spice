.subckt a X VPWR
X0 X X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt b Y VGND
X0 Y Y VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
