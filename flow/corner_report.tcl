# Worst slack at each Liberty corner, after the final extraction

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
        puts $report "$corner $check worst slack [sta::format_time $slack 4]"
    }
}
close $report

# the worst paths behind those figures
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -group_path_count 20 -endpoint_path_count 1 \
        -format end >> $paths
    report_checks -corner $corner -path_delay min -group_path_count 10 -endpoint_path_count 1 \
        -format end >> $paths
}
