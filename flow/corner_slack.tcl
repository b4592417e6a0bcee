# Worst slack at each corner

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report_file w]
puts $channel "corner check slack_ns"
foreach corner $::env(CORNERS) {
    puts $channel [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts $channel [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
puts $channel "end"
close $channel
puts "Wrote $report_file"
