foreach lib $::env(BRUDIV_CTRL_LIB) {
  read_liberty $lib
}
read_verilog $::env(BRUDIV_CTRL_NETLIST)
link_design brudiv_ctrl
read_spef $::env(BRUDIV_CTRL_SPEF)

set ::clock_tree_built 1
source $::env(BRUDIV_CTRL_SDC)

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup slack: [format %.3f [worst_slack -max]]"
puts "hold slack: [format %.3f [worst_slack -min]]"
