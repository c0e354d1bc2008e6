* udagecheck pin-capacitance point: pin {pin} in side state {arc}, input transition {slew} ns, load {load} pF
* Control lines, run in order on the loaded cell deck. Charge into the pin over each edge of its
* source, divided by the swing, gives rise_capacitance (first edge up) and fall_capacitance.
{alters}
tran {tstep} {tstop} 0 {tmax}
meas tran v_between FIND v({out}) AT={t_between}
meas tran v_after FIND v({out}) AT={t_after}
meas tran q_rise INTEG i({source}) FROM={q1_from} TO={q1_to}
meas tran q_fall INTEG i({source}) FROM={q2_from} TO={q2_to}
