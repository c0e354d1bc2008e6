* template filled by test_derate_decks.py, which drops this line
* derate deck: {cell} {pin} {in_verb}s, {out} {out_verb}s, {state}
{settings}
.include {netlist}
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
V{pin} {pin} 0 PWL(0 {start} {t_lead:.6e} {start} {ramp_end:.6e} {end})
{levels}
Xdut {ports} {cell}
{loads}
.tran 0.5e-12 {t_stop:.6e} 0 0.5e-12
.meas tran delay TRIG v({pin_node}) VAL={threshold} {in_edge}=1 TARG v({out_node}) VAL={threshold} {out_edge}=1
.meas tran v_start FIND v({out_node}) AT={t_lead:.6e}
.meas tran v_end FIND v({out_node}) AT={t_stop:.6e}
.end
