# ---------------------------------------------------------------------------
# sta.tcl: OpenSTA run of dataslice_logic at one corner
# ---------------------------------------------------------------------------

# Run as "openroad -no_init -no_splash -exit flow/sta.tcl" from the repository
# root with STA_CHECK set to setup (ss_100C_1v60) or hold (ff_n40C_1v95).
# The netlist and the reports are in STA_BUILD.

set build [expr {[info exists ::env(STA_BUILD)] ? $::env(STA_BUILD) : "build/sta"}]
set check $::env(STA_CHECK)

switch -- $check {
  setup   { set corner ss_100C_1v60; set delay max }
  hold    { set corner ff_n40C_1v95; set delay min }
  default { error "STA_CHECK must be setup or hold, not $check" }
}

# ---------------------------------------------------------------- design

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef     $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef     $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__$corner.lib
read_verilog $build/dataslice_logic.v
link_design dataslice_logic
read_sdc flow/dataslice_logic.sdc

# Before placement the nets have no wire, but a reset or enable that fans
# out to hundreds of flops still needs its buffer tree to be timed at all:
# the resizer buffers and sizes for the kit's slew, load and fanout limits
# only, as it would before placement in the flow, and never for timing.
set_dont_use {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*}
repair_design -pre_placement


# ---------------------------------------------------------------- checks

check_setup -verbose > $build/checks_$check.rpt

source flow/clock_paths.tcl
report_clock_paths $build/$check.rpt $corner $delay

report_checks -path_delay $delay -format full_clock_expanded -digits 3 > $build/worst_$check.rpt
