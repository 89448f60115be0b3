# ============================================================================
# slack.tcl                     worst slack of each corner after extraction
# ============================================================================

set report [open $::env(REPORTS_DIR)/sar_cal_slack.rpt w]

foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack_scene $corner max]
    set hold  [sta::worst_slack_scene $corner min]
    puts $report [format "%-6s setup %10.4f hold %10.4f" $corner \
        [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
}

close $report
