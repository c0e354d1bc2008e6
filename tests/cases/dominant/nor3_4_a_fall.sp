* template filled by test_dominant.py, which drops this line
* nor3_4 hand deck: A falls along a straight ramp with B = C = 0, Y rises into a capacitor
.lib {models} tt
.include {netlist}
.temp 100
.option reltol=1e-6 chgtol=1e-18 method=trap
Vvpwr VPWR 0 1.8
Vvpb VPB 0 1.8
Vvgnd VGND 0 0
Vvnb VNB 0 0
Va A 0 PWL(0 1.8 100p 1.8 {ramp_end} 0)
Vb B 0 0
Vc C 0 0
Xdut A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nor3_4
Cload Y 0 {load}
.tran 0.1p 3n 0 0.5p
.meas tran delay TRIG v(A) VAL=0.9 FALL=1 TARG v(Y) VAL=0.9 RISE=1
.end
