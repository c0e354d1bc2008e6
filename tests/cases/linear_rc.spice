* template filled by test_characterize.py, which drops this line
* an ideal inverter (y = VPWR - A) behind R = {r:.6e} ohm: the output settles with tau = R Cload
.subckt slowinv A VGND VNB VPB VPWR Y
E1 yi VGND VPWR A 1
Ro yi Y {r:.6e}
.ends
