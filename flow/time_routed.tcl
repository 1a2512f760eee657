set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(DECODER_SDC)
read_spef $::env(TIMING_SPEF)

proc captured {command} {
  sta::redirect_string_begin
  uplevel 1 $command
  return [sta::redirect_string_end]
}

# PARASITICS
# Drivers without a load (tie cells' spare outputs, the tree's dummy loads)
# have no wire and no SPEF entry. Any other unannotated driver is counted.
set annotation [captured {report_parasitic_annotation -report_unannotated}]
set unannotated 0
foreach line [split $annotation "\n"] {
  if {[regexp {^Found (\d+) partially unannotated drivers} $line -> count]} {
    incr unannotated $count
  } elseif {[regexp {^ (\S+)$} $line -> name]} {
    if {[string first / $name] < 0} {
      puts "unannotated input port: $name"
      incr unannotated
      continue
    }
    set net [[get_pins $name] net]
    if {$net eq "NULL"} continue
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    set ports [get_ports -quiet -of_objects $net -filter "direction == output"]
    if {[llength $loads] + [llength $ports] > 0} {
      puts "unannotated driver with loads: $name"
      incr unannotated
    }
  }
}

# REPORTS
set report [open $::env(TIMING_REPORT) w]
puts $report $annotation
puts $report [captured {report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3}]
puts $report [captured {report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3}]
set electrical [captured {report_check_types -max_slew -max_capacitance -max_fanout -violators}]
set setup_warnings [captured {check_setup -verbose}]
puts $report $electrical
puts $report $setup_warnings
close $report

# FIGURES
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "unannotated_drivers = $unannotated"
puts "electrical_violations = [llength [regexp -all -inline {VIOLATED} $electrical]]"
puts "setup_warnings = [llength [regexp -all -inline -line {\S.*} $setup_warnings]]"
