# ---------------------------------------------------------------------------
# synth.tcl: Yosys synthesis of dataslice_logic onto sky130_fd_sc_hd
# ---------------------------------------------------------------------------

# Run as "yosys -c flow/synth.tcl" from the repository root, with PDK_ROOT
# set.  The netlist and the cell statistics go to STA_BUILD.

set build   [expr {[info exists ::env(STA_BUILD)] ? $::env(STA_BUILD) : "build/sta"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
# the clock gates, the odd outputs' latches and the hold delays are kit cells here
set behavioural {logic/clock_inverter.sv logic/clock_forward.sv logic/output_latch.sv logic/hold_delay.sv}
set sources [lsort [lmap file [glob logic/*.sv] {expr {$file in $behavioural ? [continue] : $file}}]]
lappend sources flow/clock_cells.v

# power, isolation and probe cells are no logic
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# ---------------------------------------------------------------- elaborate

# The cells are known from the start, so that a renamed flop finds its output.
yosys read_liberty -lib $liberty
yosys read_slang --top dataslice_logic {*}$sources
yosys hierarchy -check -top dataslice_logic

# ---------------------------------------------------------------- generic

yosys synth -top dataslice_logic -flatten

# ---------------------------------------------------------------- mapping

# The abc target is the strobe and transmit period, the tightest clock.
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty -D 1250 {*}$dont_use
yosys opt_clean
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge

# flops named after the nets they drive
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__edf*

# ---------------------------------------------------------------- results

yosys tee -o $build/synth_stat.txt stat -liberty $liberty
yosys write_verilog -noattr $build/dataslice_logic.v
