* template filled by test_dominant.py, which drops this line
* nor3_4 hand deck: A falls along a straight ramp with B = C = 0; each copy of the cell, shifted its own way, drives Y into a capacitor
.lib {models} tt
{includes}
.temp 100
.option reltol=1e-6 chgtol=1e-18 method=trap
Vvpwr VPWR 0 1.8
Vvpb VPB 0 1.8
Vvgnd VGND 0 0
Vvnb VNB 0 0
Va A 0 PWL(0 1.8 100p 1.8 {ramp_end} 0)
Vb B 0 0
Vc C 0 0
{instances}
.tran 1p 2n 0 2p
{measures}
.end
