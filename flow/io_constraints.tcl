# ---------------------------------------------------------------------------
# io_constraints.tcl: pins of the logic, read by the stock flow's floorplan
# ---------------------------------------------------------------------------

# The analog side sits along the bottom edge: the transmit clock, ser2's
# forwarded clock and the sixteen half-rate outputs in one group at the left
# end, and each
# slice's strobe, slicer outputs and monitor in a group of its own, each
# group's pins side by side in the order given.  Each 800 MHz domain is then
# placed beside its pins, which keeps its clock tree and its wires short, and
# ser2's clock leaves beside the data it clocks.  The other core and
# register ports and the codes are left to the pin placer.

set transmit {tx_clk tx_clk_out}
for {set lane 0} {$lane < 8} {incr lane} {
  lappend transmit "tx_even\[$lane\]" "tx_odd\[$lane\]"
}
set_io_pin_constraint -region bottom:0-300 -group -order -pin_names $transmit

# The transmit words come in beside the transmit pins, so that the transmit
# FIFO and the eight lanes sit together: the start flag reaches all eight
# lanes in one transmit period.
set words {tx_ready}
for {set bit 0} {$bit < 128} {incr bit} {
  lappend words "tx_word\[$bit\]"
}
set_io_pin_constraint -region bottom:0-300 -pin_names $words

for {set slice 0} {$slice < 8} {incr slice} {
  set strobe [list "sclk\[$slice\]" "rx_even\[$slice\]" "rx_odd\[$slice\]" "mon\[$slice\]"]
  set_io_pin_constraint -region bottom:300-* -group -order -pin_names $strobe
}
