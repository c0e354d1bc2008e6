# OpenSTA: the worst paths of the mapped design, or named paths under case analysis
# Environment: LIBERTY, VERILOG, TOP, INPUT_TRANSITION (ns), LOAD (pF), WIRES (a Tcl file of
# set_load on nets, or empty), DERATE (a set_timing_derate script, or empty), PATHS (how many worst
# paths), EDGES (both: the worst rising and the worst falling path to each endpoint), QUERIES (a Tcl
# file of time_path calls, or empty for the worst paths).
read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design $::env(TOP)

# unconstrained combinational paths: a virtual clock far longer than any path
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $::env(INPUT_TRANSITION) [all_inputs]
set_load $::env(LOAD) [all_outputs]
if {$::env(WIRES) ne ""} {
  source $::env(WIRES)
}
if {$::env(DERATE) ne ""} {
  source $::env(DERATE)
}

set fields {slew input_pin}

# One path: its start edge, each output pin's edge, its end edge. `case` holds port value pairs and
# `quiet` instance, from pin, to pin triples: the arcs from side pins that hold their value. OpenSTA
# 3.1.0 still merges the slew of an arc that case analysis disables into its output pin, so those
# arcs are disabled by name as well.
proc time_path {name case quiet from_edge from through to_edge to} {
  global fields
  foreach {port value} $case {
    set_case_analysis $value [get_ports $port]
  }
  foreach {inst from_pin to_pin} $quiet {
    set_disable_timing -from $from_pin -to $to_pin [get_cells $inst]
  }
  set options [list -path_delay max -${from_edge}_from [get_ports $from]]
  foreach {pin edge} $through {
    lappend options -${edge}_through [get_pins $pin]
  }
  lappend options -${to_edge}_to [get_ports $to]
  puts "PATH $name"
  report_checks {*}$options -fields $fields -digits 4 -format full
  puts "END PATH $name"
  foreach {inst from_pin to_pin} $quiet {
    unset_disable_timing -from $from_pin -to $to_pin [get_cells $inst]
  }
  foreach {port value} $case {
    unset_case_analysis [get_ports $port]
  }
}

if {$::env(QUERIES) eq ""} {
  puts "WORST PATHS"
  if {$::env(EDGES) eq "both"} {
    foreach edge {rise fall} {
      report_checks -path_delay max -${edge}_to [all_outputs] -group_path_count $::env(PATHS) \
        -endpoint_path_count 1 -fields $fields -digits 4 -format full
    }
  } else {
    report_checks -path_delay max -group_path_count $::env(PATHS) -endpoint_path_count 1 \
      -fields $fields -digits 4 -format full
  }
  puts "END WORST PATHS"
} else {
  source $::env(QUERIES)
}
puts "PATHS DONE"
