* template filled by test_golden.py, which drops this line
* golden arc: {cell}, A falls and Y rises in Xrise, A rises and Y falls in Xfall, each from its operating point
.lib {models} tt
.include {netlist}
.temp 100
.option reltol=1e-4 method=gear
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Va_falls a_falls 0 PWL(0 {vdd} {t_lead:.6e} {vdd} {ramp_end:.6e} 0)
Va_rises a_rises 0 PWL(0 0 {t_lead:.6e} 0 {ramp_end:.6e} {vdd})
{others}
Xrise {ports_rise} {cell}
Xfall {ports_fall} {cell}
Crise y_rises 0 {load:.6e}
Cfall y_falls 0 {load:.6e}
.tran 0.5e-12 {t_stop:.6e} 0 0.5e-12
.meas tran cell_rise TRIG v(a_falls) VAL={threshold} FALL=1 TARG v(y_rises) VAL={threshold} RISE=1
.meas tran rise_transition TRIG v(y_rises) VAL={low} RISE=1 TARG v(y_rises) VAL={high} RISE=1
.meas tran cell_fall TRIG v(a_rises) VAL={threshold} RISE=1 TARG v(y_falls) VAL={threshold} FALL=1
.meas tran fall_transition TRIG v(y_falls) VAL={high} FALL=1 TARG v(y_falls) VAL={low} FALL=1
.end
