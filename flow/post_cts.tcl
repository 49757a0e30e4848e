# ---------------------------------------------------------------------------
# post_cts.tcl: the stock flow's hook after the clock tree step
# ---------------------------------------------------------------------------

# The tree builder takes ser2's clock gate for a macro and drives it from
# the transmit clock's root, about a tree's latency ahead of the output flops
# (design review, finding V7).  Its clock pin is moved into the tree, onto
# the net that drives the leaf buffer of lane 0's even output flop, and the
# gate beside that buffer: ser2's clock then leaves the tree one leaf buffer
# ahead of the flops, about the gate's own delay, so that its edges fall
# inside the data's windows with margin at both corners (design notes, 12).
# Timing is then repaired here, in place of the flow's own repair before
# this hook (SKIP_CTS_REPAIR_TIMING), so that it sees the clock where it is.

set block [ord::get_db_block]
set gate  [$block findInst ser2_clock.gate]
if {$gate eq "NULL"} {
  error "ser2_clock.gate is not in the design"
}
set flop_clock [get_pins {transmit.lanes\[0\].even_bit_reg/CLK}]
if {[llength $flop_clock] != 1} {
  error "lane 0's even output flop has no clock pin in the design"
}
set leaf_buffer [[[sta::sta_to_db_pin $flop_clock] getNet] getFirstOutput]
if {$leaf_buffer eq "NULL"} {
  error "lane 0's even output flop has no clock driver"
}
set leaf_buffer [$leaf_buffer getInst]
set branch [[$leaf_buffer findITerm A] getNet]
if {$branch eq "NULL"} {
  error "[$leaf_buffer getName] has no input net"
}

set clock_pin [$gate findITerm CLK]
$clock_pin disconnect
$clock_pin connect $branch
lassign [$leaf_buffer getLocation] x y
$gate setLocation $x $y
puts "post_cts: ser2_clock.gate clocked from [$branch getName], beside [$leaf_buffer getName]"

# its port buffer beside it, as each data port's buffer is beside its flop
set port_net [[$block findBTerm tx_clk_out] getNet]
set port_buffer ""
foreach iterm [$port_net getITerms] {
  if {[$iterm isOutputSignal]} {
    set port_buffer [$iterm getInst]
  }
}
if {$port_buffer eq ""} {
  error "tx_clk_out has no driver"
}
$port_buffer setLocation $x $y

# One small clock buffer between the gate and its port buffer: the odd
# output leaves its latch about 0.12 ns later at ss_100C_1v60 than the even
# one leaves its flop, and this delay, about 0.15 ns there and 0.06 ns at
# ff_n40C_1v95, centres ser2's edges between the odd outputs' set-up at slow
# and the even outputs' hold at fast (design notes, 12).
set gclk      [$gate findITerm GCLK]
set port_side [$gclk getNet]
set delay     [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__clkbuf_2] \
                   ser2_clock_delay]
set gate_side [odb::dbNet_create $block ser2_clock_gated]
$port_side setDoNotTouch 0
$gclk disconnect
$gclk connect $gate_side
[$delay findITerm A] connect $gate_side
[$delay findITerm X] connect $port_side
$delay setLocation $x $y
$delay setPlacementStatus PLACED
$delay setDoNotTouch 1
$gate_side setDoNotTouch 1
$port_side setDoNotTouch 1
puts "post_cts: ser2_clock_delay between ser2_clock.gate and its port buffer"

estimate_parasitics -placement
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
