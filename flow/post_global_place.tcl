# ---------------------------------------------------------------------------
# post_global_place.tcl: the stock flow's hook after global placement
# ---------------------------------------------------------------------------

# Placements and kept cells that the flow does not find alone (design notes,
# 12).
#
# Each lane's last serializer stage, its odd output latch and its two port
# buffers are put on the lane's serializer stage before it; detailed
# placement then sets them side by side.  The odd flop's output reaches its
# latch while the latch is open, and at ss_100C_1v60 the latch can borrow
# only about 0.15 ns when its input is slow, so that wire must be short, and
# the stage before has one gate and one period; left to itself the placer
# put these cells toward the pins, up to 350 um away.  The long wire to each
# pin is then driven by its port buffer.  The port buffers become plain
# buffers and are kept with their nets: ser2's clock and its data are
# matched by hand (post_cts.tcl), and the flow's own repair times the
# forwarded clock with the two corners' latencies mixed.

set block [ord::get_db_block]

# the buffer that drives an output port, with its two nets, in the database
proc port_buffer {port} {
  set bterm [[ord::get_db_block] findBTerm $port]
  if {$bterm eq "NULL"} {
    error "no port $port"
  }
  set net [$bterm getNet]
  set drivers {}
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} {
      lappend drivers [$iterm getInst]
    }
  }
  if {[llength $drivers] != 1} {
    error "port $port has no single driver"
  }
  set buffer [lindex $drivers 0]
  if {![regexp {__(buf|clkbuf|clkdlybuf4s[0-9]+)_[0-9]+$} [[$buffer getMaster] getName]]} {
    error "port $port is not driven by a buffer"
  }
  return [list $buffer [[$buffer findITerm A] getNet] $net]
}

# a database instance onto the place of a timing cell
proc put_on {inst target} {
  $inst setLocation {*}[[sta::sta_to_db_inst $target] getLocation]
}

set kept {}
for {set lane 0} {$lane < 8} {incr lane} {
  set prefix "transmit.lanes\\\[$lane\\\]"
  set cells {}
  foreach name {even_halves\[0\]_reg odd_halves\[0\]_reg even_bit_reg odd_bit_reg odd_retime.latch} {
    set cell [get_cells "$prefix.$name"]
    if {[llength $cell] != 1} {
      error "lane $lane: $name not found"
    }
    lappend cells $cell
  }
  lassign $cells even_stage odd_stage even odd latch
  put_on [sta::sta_to_db_inst $even] $even_stage
  put_on [sta::sta_to_db_inst $odd] $odd_stage
  put_on [sta::sta_to_db_inst $latch] $odd_stage
  lassign [port_buffer "tx_odd\[$lane\]"] buffer input output
  put_on $buffer $odd_stage
  lappend kept $buffer $input $output
  lassign [port_buffer "tx_even\[$lane\]"] buffer input output
  put_on $buffer $even_stage
  lappend kept $buffer $input $output
}
# Each lane's first start flop beside the synchronizer that feeds all
# eight: the flag then crosses to each lane in a period of its own, from one
# flop to one flop, where one flop driving eight lanes across the transmit
# side missed by up to 0.092 ns at ss_100C_1v60 (trial i, after the tree).
set synchronizer [get_cells transmit.go_sync_reg]
if {[llength $synchronizer] != 1} {
  error "transmit.go_sync_reg not found"
}
for {set lane 0} {$lane < 8} {incr lane} {
  set relay [get_cells "transmit.lanes\\\[$lane\\\].go_lane_reg"]
  if {[llength $relay] != 1} {
    error "lane $lane: go_lane_reg not found"
  }
  put_on [sta::sta_to_db_inst $relay] $synchronizer
}

lassign [port_buffer tx_clk_out] buffer input output
lappend kept $buffer $input $output
# The flow's port buffers are delay cells; these become one plain buffer
# each, the same for ser2's clock and its data.
set port_master [[ord::get_db] findMaster sky130_fd_sc_hd__buf_4]
foreach {buffer input output} $kept {
  $buffer swapMaster $port_master
  foreach object [list $buffer $input $output] {
    $object setDoNotTouch 1
  }
}
puts "post_global_place: each lane's output flops, odd latch and port buffers put on its last stage but one"
puts "post_global_place: 17 transmit port buffers made sky130_fd_sc_hd__buf_4 and kept with their nets"
