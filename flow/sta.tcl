# ----------------------------------------------------------------------------
# sta.tcl  worst slacks of the routed block at one corner
# ----------------------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
read_spef    $::env(SPEF)
set_propagated_clock [all_clocks]

# Worst slacks
# A max check covers setup, recovery and output paths, a min check hold,
# removal and output hold.
set report [open $::env(REPORT) w]
puts $report "liberty $::env(LIBERTY)"
puts $report "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report

report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
