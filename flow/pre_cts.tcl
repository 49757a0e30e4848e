# ---------------------------------------------------------------------------
# pre_cts.tcl: the stock flow's hook before the clock tree step
# ---------------------------------------------------------------------------

# The flow clones every clock inverter next to its registers before it builds
# the tree.  The 24 word clocks are generated clocks on the outputs of such
# inverters, and with them cloned the tree builder stopped with signal 11
# (design review, finding V6).  They stay untouched; finding other than 24
# stops the flow.  The clock gate that drives ser2's clock is left free: the
# tree builder connects its clock pin to a leaf of the transmit clock's tree,
# which a dont_touch cell refuses.

set kept [get_cells -hierarchical *word_clock_driver.inverter]
if {[llength $kept] != 24} {
  error "[llength $kept] word-clock inverters found, 24 expected"
}
set_dont_touch $kept
puts "pre_cts: [llength $kept] word-clock inverters kept untouched"
