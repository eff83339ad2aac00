# routed sequencer at one corner
if { ![info exists ::env(FLOW_CORNER)] } {
  puts "timing.tcl: FLOW_CORNER is unset"
  exit 1
}
set corner $::env(FLOW_CORNER)
foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts "timing.tcl: $name is unset or unreadable"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# An unclocked register or unconstrained endpoint would drop out of the
# worst slack, so any finding of check_setup stops the run.
with_output_to_variable findings { check_setup -verbose }
if { [string trim $findings] ne "" } {
  puts $findings
  puts "timing.tcl: check_setup found unconstrained or unclocked paths"
  exit 1
}

# worst paths for the log
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts "kimo $corner setup [worst_slack -max]"
puts "kimo $corner hold [worst_slack -min]"

# antenna check of the final design
if { [info exists ::env(FLOW_ANTENNA_REPORT)] } {
  check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
}
