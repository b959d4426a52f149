# Timing, power and routing checks of the final database at one corner

foreach name {FLOW_ODB FLOW_LIB FLOW_RC_RULES FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "corner_report: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)

# Routing check before extraction. On a database that has been through extract_parasitics,
# check_drc reports thousands of shorts that a fresh read of the same file does not have.
if {[info exists ::env(FLOW_DRC)]} {
  drt::check_drc -output_file $::env(FLOW_DRC)
  puts "== drc written"
}

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

puts "== check_setup"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts "== hold"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

if {[info exists ::env(FLOW_VCD)]} {
  puts "== activity"
  read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
  report_activity_annotation

  puts "== power"
  report_power -digits 6

  puts "== area"
  report_design_area
  report_cell_usage
}
