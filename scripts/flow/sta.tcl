# Routed bagra_logic at one corner: worst setup and hold slack with the layout's parasitics

foreach name {BAGRA_LIB BAGRA_NETLIST BAGRA_SPEF BAGRA_SDC} {
  if {![file readable $::env($name)]} { error "$name: no file $::env($name)" }
}

read_liberty $::env(BAGRA_LIB)
read_verilog $::env(BAGRA_NETLIST)
link_design bagra_logic
read_spef $::env(BAGRA_SPEF)

set ::clock_tree_built 1
source $::env(BAGRA_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
