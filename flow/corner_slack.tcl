# ==============================================================================
# corner_slack.tcl  --  worst setup and hold slack at each corner
# ==============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "time_unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"

foreach corner $::env(CORNERS) {
    puts $report [format "%-6s setup %.6f" $corner [worst_slack -corner $corner -max]]
    puts $report [format "%-6s hold  %.6f" $corner [worst_slack -corner $corner -min]]
}

close $report
