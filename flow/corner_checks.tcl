# Worst path of each path group at each corner, on the routed design's extracted parasitics
set report [file join $::env(REPORTS_DIR) 6_corner_checks.rpt]
close [open $report w]

proc heading {report text} {
  set stream [open $report a]
  puts $stream "\n== $text"
  close $stream
}

heading $report units
sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end

foreach corner $::env(CORNERS) {
  heading $report "$corner setup"
  report_checks -path_delay max -scenes [get_scenes $corner] -format full_clock_expanded \
    -digits 4 >> $report
  heading $report "$corner hold"
  report_checks -path_delay min -scenes [get_scenes $corner] -format full_clock_expanded \
    -digits 4 >> $report
}

# Logic cells and their area, fill and tap cells left out
set block [ord::get_db_block]
set units [[$block getDataBase] getDbuPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW}} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $units / $units}]

heading $report design
set stream [open $report a]
puts $stream [format "cells %d" $cells]
puts $stream [format "cell_area_um2 %.1f" $area]
puts $stream [format "core_area_um2 %.1f" $core_area]
close $stream
