# -----------------------------------------------------------------------------
# corner_slack.tcl    Worst setup and hold slack at each corner, then the
#                     asynchronous paths' delays
# -----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack -$side -corner $corner]
    puts $report [format "%-5s %-5s %.4f" $corner $check $slack]
  }
}
close $report

# The flow takes one script after its final report, so this one reads the
# other after it.
source $::env(WEIMOD_ROOT)/flow/async_delay.tcl
