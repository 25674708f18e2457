# ---------------------------------------------------------------------------
# sta.tcl  worst slacks of the routed mostrim_cal at one corner
# ---------------------------------------------------------------------------

# ---- Inputs
set corner  $::env(MOSTRIM_CORNER)
set liberty $::env(MOSTRIM_LIBERTY)
set results $::env(MOSTRIM_RESULTS)
set report  $::env(MOSTRIM_REPORT)

# ---- Routed design
read_liberty $liberty
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

# ---- Constraints
# Set the derate here as well, so that the figures keep it whatever the SDC
# holds.
set ::clock_tree_built 1
source $::env(MOSTRIM_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Report
set stream [open $report w]
puts $stream "corner $corner [file tail $liberty]"
close $stream
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
