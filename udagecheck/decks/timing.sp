* udagecheck timing point: {arc}, input transition {slew} ns, load {load} pF
* Control lines, run in order on the loaded cell deck. The related pin ramps {first} then {second}
* along the library's normalized_driver_waveform; each edge is measured by the library's thresholds.
{alters}
tran {tstep} {tstop} 0 {tmax}
meas tran v_before FIND v({out}) AT={t_before}
meas tran v_between FIND v({out}) AT={t_between}
meas tran v_after FIND v({out}) AT={t_after}
meas tran delay_1 TRIG v({inp}) VAL={v_in_1} TD={td_1} {in_edge_1}=1 TARG v({out}) VAL={v_out_1} TD={td_1} {out_edge_1}=1
meas tran slew_1 TRIG v({out}) VAL={v_slew_a_1} TD={td_1} {out_edge_1}=1 TARG v({out}) VAL={v_slew_b_1} TD={td_1} {out_edge_1}=1
meas tran delay_2 TRIG v({inp}) VAL={v_in_2} TD={td_2} {in_edge_2}=1 TARG v({out}) VAL={v_out_2} TD={td_2} {out_edge_2}=1
meas tran slew_2 TRIG v({out}) VAL={v_slew_a_2} TD={td_2} {out_edge_2}=1 TARG v({out}) VAL={v_slew_b_2} TD={td_2} {out_edge_2}=1
