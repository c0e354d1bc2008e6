* udagecheck pin-capacitance edge: pin {pin} {in_edge} in side state {arc}, input transition {slew} ns, load {load} pF
* Control lines, run in order on the loaded cell deck. One transient from the operating point of the
* starting vector; the charge into the pin over the whole edge, divided by the swing, is its
* rise_capacitance (edge up) or fall_capacitance (edge down).
{alters}
tran {tstep} {tstop} 0 {tmax}
meas tran v_start FIND v({out}) AT={t_start}
meas tran v_end FIND v({out}) AT={t_end}
meas tran charge INTEG i({source}) FROM=0 TO={t_end}
