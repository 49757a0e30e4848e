// ---------------------------------------------------------------------------
// clock_cells.v: kit cells of the clock gates, read by synthesis
// ---------------------------------------------------------------------------

// Synthesis reads this in place of logic/clock_inverter.sv,
// logic/clock_forward.sv, logic/output_latch.sv and logic/hold_delay.sv, so
// that the gate after a divider register, ser2's clock, the odd outputs'
// latches and the deserializer's hold delays each stay one instance of a kit
// cell.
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

// ser2's clock: the kit's clock gate, held open by a tie cell.  Its clock
// pin is a sink of the transmit clock's tree, so the tree builder gives it
// the latency of the output flops; the second size drives the way out.
module clock_forward (
  input  a,
  output y
);

  sky130_fd_sc_hd__dlclkp_2 gate (.CLK(a), .GATE(1'b1), .GCLK(y));

endmodule

// The odd output's latch, open while the transmit clock is low, with the run
// reset: one kit cell, so that no gate of synthesis stands in its enable.
module output_latch (
  input  clk,
  input  rst_n,
  input  d,
  output q
);

  sky130_fd_sc_hd__dlrtn_1 latch (.D(d), .GATE_N(clk), .RESET_B(rst_n), .Q(q));

endmodule

// The deserializer's hold delay: the kit's smallest delay cell.
module hold_delay (
  input  a,
  output y
);

  sky130_fd_sc_hd__dlygate4sd1_1 delay (.A(a), .X(y));

endmodule
