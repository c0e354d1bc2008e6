# OpenSTA: are loads and slews past the library's max_capacitance / max_transition reported?
# Environment: LIB (the Liberty), VERILOG (one cell between ports a and y, module limits),
# LOAD_PF (output load), SLEW_NS (input transition).
read_liberty $::env(LIB)
read_verilog $::env(VERILOG)
link_design limits
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports a]
set_output_delay 0 -clock clk [get_ports y]
set_load $::env(LOAD_PF) [get_ports y]
set_input_transition $::env(SLEW_NS) [get_ports a]
report_check_types -max_capacitance -max_slew -violators
puts "LIMITS DONE"
