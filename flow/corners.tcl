#-------------------------------------------------------------------------------
# corners.tcl  worst slack of each corner after the final report
#-------------------------------------------------------------------------------

# The stock final report gives the worst slack over all corners only.
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        set out [open $report a]
        puts $out "\n=========================================================================="
        puts $out "finish $corner $check"
        puts $out "--------------------------------------------------------------------------"
        close $out
        report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
