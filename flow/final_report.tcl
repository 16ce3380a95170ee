# Slack at each corner

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt

proc append_line { path line } {
  set channel [open $path a]
  puts $channel $line
  close $channel
}

# Start with the unit of every slack below
set channel [open $slack_report w]
puts $channel "time_unit [sta::unit_scale_abbrev_suffix time]"
close $channel

# Report each path group's worst slack, one corner at a time
foreach corner $::env(CORNERS) {
  append_line $slack_report "== $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $slack_report
  append_line $slack_report "== $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $slack_report
}

# Write the constraints as this session holds them, derates included
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final_session.sdc
