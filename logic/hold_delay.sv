// ---------------------------------------------------------------------------
// hold_delay.sv: a fixed delay for a hold check that the clock tree takes
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// A FIFO entry of the deserializer is written on its word clock, which
// comes through the divider register, its clock inverter and a tree of its
// own, while the copy of the shift register that feeds it changes on the
// next data edge.  Placed and with its trees, the odd half's entries held
// their data 0.043 ns short at ss_100C_1v60, with 0.79 ns of set-up slack
// on the same paths (design notes, 12).  One delay cell of the kit after
// each bit of the copy holds the data long enough.  The flow's own hold
// repair cannot be left to do it: with both corners in one session it sees
// misses of 0.6 ns there that neither corner has alone.  Synthesis reads the
// kit cell in its place (flow/clock_cells.v).

module hold_delay (
  input  logic a,
  output logic y
);

  assign y = a;

endmodule
