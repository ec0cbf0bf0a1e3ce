# Slack per corner

set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]

# Write the worst slack of each corner
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts $channel [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $channel
