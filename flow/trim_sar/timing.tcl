read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# The tree builder leaves dummy loads whose outputs have no net, so only drivers
# of a net count as unannotated.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {![regexp {^\S+/\S+$} $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net != "" && $net != "NULL"} { incr unannotated }
}

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] == "CORE"} { incr cells }
}

# figures
puts "cells = $cells"
puts "unannotated_drivers = $unannotated"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
