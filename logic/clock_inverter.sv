// ---------------------------------------------------------------------------
// clock_inverter.sv: the gate that drives a divided clock
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// A divided clock leaves its register through this one gate, so that it is a
// cell of its own in the netlist: the timing run and the clock tree put the
// divided clock on its output.  Synthesis reads the kit's clock inverter in
// its place (flow/clock_cells.v).

module clock_inverter (
  input  logic a,
  output logic y
);

  assign y = !a;

endmodule
