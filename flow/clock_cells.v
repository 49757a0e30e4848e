// ---------------------------------------------------------------------------
// clock_cells.v: kit cells of the clock gates, read by synthesis
// ---------------------------------------------------------------------------

// Synthesis reads this in place of logic/clock_inverter.sv, so that the gate
// after a divider register stays one instance of a clock cell.
module clock_inverter (
  input  a,
  output y
);

  sky130_fd_sc_hd__clkinv_1 inverter (.A(a), .Y(y));

endmodule
