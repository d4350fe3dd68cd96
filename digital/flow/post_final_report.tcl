# ----------------------------------------------------------------------------
# post_final_report.tcl
# Worst setup and hold slack at each corner
# ----------------------------------------------------------------------------

# The stock finish report gives one worst slack over both corners, so each
# corner's worst setup and hold slack is written to a report of its own.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report_file w]
puts $stream [format "%-8s %-6s %12s  %s" corner check slack_ns endpoint]

foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        set worst_slack    ""
        set worst_endpoint ""
        foreach path_end [find_timing_paths -path_delay $path_delay -scenes $corner \
                              -group_path_count 1 -sort_by_slack] {
            set slack [get_property $path_end slack]
            if {$worst_slack eq "" || $slack < $worst_slack} {
                set worst_slack    $slack
                set worst_endpoint [get_full_name [get_property $path_end endpoint]]
            }
        }
        if {$worst_slack eq ""} {
            close $stream
            error "no $check path at the $corner corner"
        }
        puts $stream [format "%-8s %-6s %12.4f  %s" $corner $check $worst_slack $worst_endpoint]
    }
}

close $stream
