# Worst slack at each corner

# Write a line for each corner and check to the report folder
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach name [sta::scenes] {
    set scene [sta::find_scene $name]
    foreach side {max min} {
        puts $report "worst slack $side $name [sta::format_time [sta::worst_slack_scene $scene $side] 4]"
    }
}
close $report
