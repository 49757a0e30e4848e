# ---------------------------------------------------------------------------
# flow_sta.tcl: the routed logic timed at one corner
# ---------------------------------------------------------------------------

# Run as "openroad -no_init -no_splash -exit flow/flow_sta.tcl" from the
# repository root with FLOW_CORNER set to slow (ss_100C_1v60) or fast
# (ff_n40C_1v95) and FLOW_RESULTS and FLOW_REPORTS set to the flow's results
# and to the folder for these reports.  Only the corner's own Liberty is
# loaded, so that no clock latency of the other corner mixes in.  The routed
# design is extracted here with the flow's own extractor and rules, as its
# final report does: its SPEF names the clock tree's cells with escaped
# brackets that its database spells plain (clkbuf_0_sclk[0]), so reading it
# back left those nets unannotated.  The constraint file is read again on
# the routed netlist, so that each of its look-ups is made once more.

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

switch -- $corner {
  slow    { set library ss_100C_1v60 }
  fast    { set library ff_n40C_1v95 }
  default { error "FLOW_CORNER must be slow or fast, not $corner" }
}

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$library.lib
read_db      $results/6_final.odb
read_sdc     flow/dataslice_logic.sdc
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# ---------------------------------------------------------------- checks

check_setup -verbose > $reports/checks_$corner.rpt

# the worst paths of each clock, setup and hold
source flow/clock_paths.tcl
report_clock_paths $reports/setup_$corner.rpt $library max
report_clock_paths $reports/hold_$corner.rpt  $library min

# ---------------------------------------------------------------- design

set channel [open $reports/design_$corner.rpt w]
set logic 0
set physical 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[regexp {__(fill|tapvpwrvgnd|decap|diode)} [[$inst getMaster] getName]]} {
    incr physical
  } else {
    incr logic
  }
}
set block [ord::get_db_block]
set core  [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts $channel "logic_cells $logic"
puts $channel "physical_cells $physical"
puts $channel [format "cell_area_um2 %.0f" [expr {[rsz::design_area] * 1e12}]]
puts $channel [format "core_area_um2 %.0f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
close $channel

# latency and skew of each clock's tree at this corner
report_clock_skew -digits 3 > $reports/skew_$corner.rpt
report_clock_latency -digits 3 > $reports/latency_$corner.rpt
