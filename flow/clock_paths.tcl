# ---------------------------------------------------------------------------
# clock_paths.tcl: the worst paths of each clock, as the report readers read them
# ---------------------------------------------------------------------------

# Sourced by flow/sta.tcl and flow/flow_sta.tcl.  The report starts with the
# corner's Liberty name, then one section for each clock with its twenty
# worst endpoints in every path group, so that the odd outputs' latches,
# whose set-up paths end with no slack when they borrow time, hide no path
# behind them.  flow/sta_report.py reads it.

proc report_clock_paths {report library delay} {
  set channel [open $report w]
  puts $channel "corner $library"
  close $channel
  foreach clock [all_clocks] {
    set channel [open $report a]
    puts $channel "#### clock [get_name $clock]"
    close $channel
    report_checks -path_delay $delay -to $clock -group_path_count 20 -endpoint_path_count 1 \
        -digits 3 >> $report
  }
}
