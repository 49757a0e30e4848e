# ---------------------------------------------------------------------------
# pre_floorplan.tcl: the stock flow's hook before the floorplan
# ---------------------------------------------------------------------------

# The receive shift registers, their copies, the copies' hold delays and the
# nets between them are kept from buffering, resizing and removal through
# the whole flow (design notes, 12).  With both corners in one session the
# flow gives each word clock the slow corner's latency up to its divider at
# the fast corner too, and its repair then chases set-up and hold misses on
# the paths from these registers into the word clocks that neither corner
# has alone; its buffers landed in the shift paths.  Each shift flop drives
# only the next and its copy, and the hold delays are a design choice that
# the floorplan's unbuffering would otherwise take out.  Finding other than
# the counts below stops the flow.

# Synthesis names each delayed copy's net after the delay's input,
# holds.bits[k].delay.a, and the delayed bit holds.bits[k].delay.y; the
# copy of the other half is held[k].
set kept_nets [get_nets {slices*.receive.*_half.shift* slices*.receive.*_half.holds*
                         slices*.receive.*_half.held*}]
if {[llength $kept_nets] != 304} {
  error "[llength $kept_nets] receive shift, copy and hold nets, 304 expected"
}
set delays [get_cells -hierarchical *holds*.delay.delay]
if {[llength $delays] != 64} {
  error "[llength $delays] hold delays, 64 expected"
}
set_dont_touch $kept_nets
set_dont_touch $delays
puts "pre_floorplan: [llength $kept_nets] receive shift, copy and hold nets and [llength $delays] hold delays kept"
