set corner $::env(LOGIC_CORNER)
set out $::env(LOGIC_REPORTS)

read_liberty $::env(LOGIC_LIB)
read_db $::env(LOGIC_ODB)

# parasitics
# The platform has one set of extraction rules, so both corners see nominal wires.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$corner.spef

# A load set after the parasitics is timed wrongly until they are read again.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_spef $out/$corner.spef

report_units
check_setup -verbose

if {$corner eq "typical"} {
  set_power_activity -input -activity 0.5
  set_power_activity -input_ports [get_ports {rst_n en}] -activity 0.0
  report_power -digits 6
} else {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
}
