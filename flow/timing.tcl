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

# wire parasitics
# Each unannotated driver is printed with its count of loads for read_flow.py,
# which fails the run on any driver with a load. A driver with no load (a
# spare adder output, a clock-tree load cell, an unused tie output) has no
# wire to extract.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set listed 0
foreach line [split $annotation "\n"] {
  if { [regexp {^Found \d+ unannotated drivers} $line] } {
    set listed 1
    continue
  }
  if { [regexp {^Found } $line] } {
    set listed 0
    continue
  }
  set name [string trim $line]
  if { !$listed || $name eq "" } {
    continue
  }
  set pin [sta::find_pin $name]
  if { $pin eq "NULL" || $pin eq "" } {
    puts "timing.tcl: unannotated driver $name is not in the design"
    exit 1
  }
  # a top-level port reaches its net through its term
  set loads 0
  if { [$pin is_top_level_port] } {
    set net [[$pin term] net]
  } else {
    set net [$pin net]
  }
  if { $net ne "NULL" && $net ne "" } {
    set pins [$net connected_pin_iterator]
    while { [$pins has_next] } {
      if { [[$pins next] is_load] } {
        incr loads
      }
    }
    $pins finish
  }
  puts "kimo $corner unannotated $name loads $loads"
}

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
