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

# Synthesis names each copy's net after its delay's input, holds[k].delay.a,
# and the delayed bit holds[k].delay.y.
set kept_nets [get_nets {slices*.receive.*_half.shift* slices*.receive.*_half.holds*}]
if {[llength $kept_nets] != 368} {
  error "[llength $kept_nets] receive shift, copy and hold nets, 368 expected"
}
set delays [get_cells -hierarchical *holds*.delay.*.delay]
if {[llength $delays] != 128} {
  error "[llength $delays] hold delays, 128 expected"
}
set_dont_touch $kept_nets
set_dont_touch $delays
puts "pre_floorplan: [llength $kept_nets] receive shift, copy and hold nets and [llength $delays] hold delays kept"

# The transmit lanes' plain flops one size up.  The flow's repair, whose worst
# misses are on the forwarded clock, where the two corners' latencies mix in
# one session, left a lane's Johnson and phase flops at the smallest
# size, and their one-gate paths 0.10 ns short at ss_100C_1v60 (design
# notes, 12).
set lane_flops {}
foreach cell [get_cells -hierarchical transmit.lanes*] {
  if {[get_name [get_lib_cells -of_objects $cell]] eq "sky130_fd_sc_hd__dfxtp_1"} {
    lappend lane_flops $cell
  }
}
if {[llength $lane_flops] < 200} {
  error "[llength $lane_flops] smallest plain flops in the transmit lanes, 200 or more expected"
}
set larger [[ord::get_db] findMaster sky130_fd_sc_hd__dfxtp_2]
foreach cell $lane_flops {
  [sta::sta_to_db_inst $cell] swapMaster $larger
}
puts "pre_floorplan: [llength $lane_flops] transmit lane flops made sky130_fd_sc_hd__dfxtp_2"
