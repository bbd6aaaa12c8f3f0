# Worst slack at each corner

# This OpenSTA takes no -corner on report_worst_slack, so ask each scene for its worst slack.
set channel [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $channel "corner $corner"
  puts $channel "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $channel "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $channel
