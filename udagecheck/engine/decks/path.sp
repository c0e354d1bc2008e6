* udagecheck path edge: {path}, input transition {slew} ns, load {load} pF on every output
* Control lines, run in order on the loaded design deck. One transient from the operating point of
* the starting vector: the start port ramps along the library's normalized_driver_waveform while
* every other input holds its value. Each net of the path is timed at its last crossing of the
* library's output threshold in the path's direction, so a glitch before its edge is passed over.
{alters}
tran {tstep} {tstop} 0 {tmax}
meas tran v_start FIND v({out}) AT={t_start}
meas tran v_end FIND v({out}) AT={t_end}
meas tran t_0 WHEN v({inp})={v_in} {in_edge}=1
{crossings}
