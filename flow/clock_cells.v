// ---------------------------------------------------------------------------
// clock_cells.v: kit cells of the clock gates, read by synthesis
// ---------------------------------------------------------------------------

// Synthesis reads this in place of logic/clock_inverter.sv, so that the gate
// after a divider register stays one instance of a clock cell.
module clock_inverter (
  input  a,
  output y
);

  // The smallest clock inverter: a word clock should come later than the
  // strobe edge that makes it, since its registers take the shift register
  // half a strobe period after its last bit, and the clock tree buffers
  // after it.  With clkinv_2 the receive entries had -0.011 to +0.012 ns.
  sky130_fd_sc_hd__clkinv_1 inverter (.A(a), .Y(y));

endmodule
