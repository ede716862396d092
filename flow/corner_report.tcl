# =============================================================================
# corner_report.tcl  worst slack of each corner after extraction
# =============================================================================
# Sourced at the end of the final report, with the SPEF of 6_final read.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt

set out [open $corner_report w]
foreach scene {slow fast} {
    puts $out [format "%-6s setup_ws %.4f" $scene [sta::worst_slack -scene $scene -max]]
    puts $out [format "%-6s hold_ws  %.4f" $scene [sta::worst_slack -scene $scene -min]]
}
close $out

# ---- worst paths -------------------------------------------------------------
report_checks -path_delay max -scenes slow -format full_clock_expanded \
    -fields {slew cap fanout} >> $corner_report
report_checks -path_delay min -scenes fast -format full_clock_expanded \
    -fields {slew cap fanout} >> $corner_report
