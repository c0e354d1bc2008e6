* template filled by test_characterize.py, which drops this line
* {what}, deck written in the test
.lib {models} tt
.include {netlist}
.temp 100
.option reltol=1e-4 method=gear
Vvpwr VPWR 0 1.8
Vvpb VPB 0 1.8
Vvgnd VGND 0 0
Vvnb VNB 0 0
