* udagecheck timing edge: {arc}, input {in_edge}, input transition {slew} ns, load {load} pF
* Control lines, run in order on the loaded cell deck. One transient, one edge: every input holds
* its starting vector until the related pin ramps along the library's normalized_driver_waveform,
* so `tran` starts from the operating point of that vector, inner nodes included.
* v_start and v_end judge the rails before the other measures run (a window that ends before its
* edge has settled widens); delay and slew follow the library's thresholds.
{alters}
tran {tstep} {tstop} 0 {tmax}
meas tran v_start FIND v({out}) AT={t_start}
meas tran v_end FIND v({out}) AT={t_end}
meas tran delay TRIG v({inp}) VAL={v_in} TD=0 {in_edge}=1 TARG v({out}) VAL={v_out} TD=0 {out_edge}=1
meas tran slew TRIG v({out}) VAL={v_slew_a} TD=0 {out_edge}=1 TARG v({out}) VAL={v_slew_b} TD=0 {out_edge}=1
