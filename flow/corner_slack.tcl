# the stock report gives one worst slack over both corners, so each corner is written apart
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set path [lindex [find_timing_paths -path_delay $delay -scenes [get_scenes $corner] -sort_by_slack] 0]
        if { $path == "" } {
            error "no constrained $check path at the $corner corner"
        }
        # the path end's slack, against its required time: with the divider's clock in the
        # design, the slack of the end's path alone came out as minus its arrival time
        puts $report "$corner $check [sta::format_time [$path slack] 4]"
    }
}
close $report
