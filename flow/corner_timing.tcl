source [file join [file dirname [info script]] load_routed.tcl]

# DERATES
# The SDC holds the same derates. They are set again here so that the report does not rest on it.
set early 0.95
set late 1.05
set_timing_derate -early $early
set_timing_derate -late $late

# REPORT
set report $env(REPORT)
set channel [open $report w]
puts $channel "corner $env(CORNER)"
puts $channel "liberty [file tail $env(LIBERTY)]"
puts $channel "derate early $early late $late"
close $channel

report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
