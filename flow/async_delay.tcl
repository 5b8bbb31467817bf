# -----------------------------------------------------------------------------
# async_delay.tcl    Worst delays of the asynchronous paths to gate and rst
# -----------------------------------------------------------------------------

# OpenSTA leaves set and clear arcs out by default, and with them trip's
# paths to gate and rst through the clear of off and pd's paths through
# armed, pd_sync and off. The arcs are turned on only here, after
# corner_slack.tcl has taken the slacks, because with them the 5 ns bound
# from pd would also meet the 10 ns output delay of ready and tmax. The flow
# sources this script inside a procedure, hence the global name. Each line is
# the latest arrival over every path at a corner, or none. For pd_gate that
# is the path through the clear of armed, not the shorter one through logic
# that forces gate low.
set ::sta_preset_clear_arcs_enabled 1
set report [open $::env(REPORTS_DIR)/6_async_delay.rpt w]
foreach corner $::env(CORNERS) {
  foreach {name from from_edge to to_edge} {
    trip_gate trip rise gate rise
    trip_rst  trip rise rst  rise
    pd_gate   pd   rise gate fall
    pd_rst    pd   rise rst  rise
  } {
    set paths [find_timing_paths -path_delay max -corner $corner \
                 -${from_edge}_from [get_ports $from] -${to_edge}_to [get_ports $to]]
    if { [llength $paths] == 0 } {
      set delay none
    } else {
      set end [lindex [get_property [lindex $paths 0] points] end]
      set delay [format "%.4f" [get_property $end arrival]]
    }
    puts $report [format "%-5s %-9s %s" $corner $name $delay]
  }
}
close $report
set ::sta_preset_clear_arcs_enabled 0
