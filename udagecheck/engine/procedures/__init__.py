"""Measurement procedures, one file each; the runner (udagecheck/engine/characterize.py) owns the pool,
the cache and the ngspice session and calls them.

edge.py    one input edge from the DC steady state of its starting vector: stimulus, window,
           widening until the output has settled
timing.py  a table entry of an arc: cell_rise, cell_fall, rise_transition, fall_transition
pincap.py  rise_capacitance and fall_capacitance of an input pin
shifted.py a timing edge with chosen transistor shifts set on the aged netlist (the shares)
path.py    one vector of a timed path on the whole mapped design: each net's crossing
idvg.py    ID(VG) of one pfet, and its drain current at one gate voltage and shift (the MSM
           cross-check)
"""
