"""udagecheck: NBTI ageing of sky130_fd_sc_hd cells, characterised in ngspice."""
