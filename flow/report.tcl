# Figures of the routed design at each corner, read by flow_bench.py. The
# final report step has loaded the design, its SDC and its SPEF by now.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# LIBERTY OF EACH CORNER
foreach corner $::env(CORNERS) {
  set views $::env([string toupper $corner]_LIB_FILES)
  puts $report "library $corner [file rootname [file tail [lindex $views 0]]]"
}

# TIMING
# worst_slack_scene covers setup, recovery and the max_delay bound (max), and
# hold and removal (min).
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {kind side} {setup max hold min} {
    puts $report "${kind}_slack $corner [sta::format_time [sta::worst_slack_scene $scene $side] 4]"
  }
}

# ANTENNAS
puts $report "antenna_nets [check_antennas]"

# SIZE
set block [ord::get_db_block]
set physical [find_physical_only_masters]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ni $physical} { incr cells }
}
set micron [[[ord::get_db] getTech] getDbUnitsPerMicron]
set core [$block getCoreArea]
puts $report "cells $cells"
puts $report [format "core_um %.2f %.2f" [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}]]
close $report
