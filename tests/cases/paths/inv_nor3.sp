* template filled by test_path_spice.py, which drops this line
* inv_nor3 hand deck: in rises, settles and falls along straight ramps with b = c = 0; clkinv_8 drives nor3_4's A, whose Y drives the output load
.lib {models} {process}
{includes}
.temp {temp}
.option reltol=1e-6 chgtol=1e-18 method=trap
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Vin in 0 PWL(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)
Vb b 0 0
Vc c 0 0
Xu1 in VGND VNB VPB VPWR x sky130_fd_sc_hd__clkinv_8
Xu2 x b c VGND VNB VPB VPWR out sky130_fd_sc_hd__nor3_4
Cload out 0 {load}
.tran 0.1p {stop} 0 0.5p
.meas tran delay_rise TRIG v(in) VAL={v_in_rise} RISE=1 TARG v(out) VAL={v_out_rise} RISE=1
.meas tran delay_fall TRIG v(in) VAL={v_in_fall} FALL=1 TARG v(out) VAL={v_out_fall} FALL=1
.end
