* template filled by test_golden.py, which drops this line
* golden arc: {cell} A falls, Y rises, from the operating point of A = 1
.lib {models} tt
.include {netlist}
.temp 100
.option reltol=1e-4 method=gear
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
VA A 0 PWL(0 {vdd} {t_lead:.6e} {vdd} {ramp_end:.6e} 0)
{others}
Xdut {ports} {cell}
Cload Y 0 {load:.6e}
.tran 0.5e-12 {t_stop:.6e} 0 0.5e-12
.meas tran cell_rise TRIG v(a) VAL={threshold} FALL=1 TARG v(y) VAL={threshold} RISE=1
.meas tran rise_transition TRIG v(y) VAL={low} RISE=1 TARG v(y) VAL={high} RISE=1
.end
