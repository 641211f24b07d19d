# Worst slack at each corner

# Report each corner on its own, because the stock reports give the worst over both
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $corner_report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set channel [open $corner_report a]
    puts $channel "\n$corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $corner_report
  }
}
