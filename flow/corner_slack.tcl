# Worst setup and hold endpoints at each corner, after extraction

set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $filename w]
close $channel

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $filename a]
    puts $channel "\n=========================================================================="
    puts $channel "finish report_checks -path_delay $delay -corner $corner"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -corner $corner -format end -digits 4 >> $filename
  }
}
