# ---------------------------------------------------------------------------
# post_detail_route.tcl: antenna repair after the first detailed route
# ---------------------------------------------------------------------------

# The first detailed route reuses the access points that the global route
# step stored (-no_pin_access in DETAILED_ROUTE_ARGS) instead of computing
# them a second time, about 13 CPU-minutes of this logic.  Diodes added after
# it have no access points, and the router stops with signal 6 when it runs
# on them without its own pin access, so the flow's loop, which passes the
# same arguments on, is skipped (SKIP_ANTENNA_REPAIR_POST_DRT) and this one
# routes again with pin access.  A margin on the ratio, here or in the global
# route step, only added diodes and passes (design notes, section 12).
set route_args [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
                     -output_maze $::env(RESULTS_DIR)/maze.log \
                     {*}[lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]]

set pass 0
while {[check_antennas] > 0 && $pass < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  incr pass
  puts "Antenna repair after detailed routing, pass $pass"
  repair_antennas
  detailed_route {*}$route_args
}

# nets still over the ratio, for the flow bench
set nets [check_antennas]
set report [open $::env(REPORTS_DIR)/antenna_nets.txt w]
puts $report "antenna_nets $nets"
puts $report "repair_passes $pass"
close $report
