// ---------------------------------------------------------------------------
// clock_forward.sv: the transmit clock handed on to ser2
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ser2 takes its clock from this cell and not from the transmit clock's own
// input, so that its latches see the clock with the delay of the logic's
// clock tree, as the output flops do (design review, finding V7).  In the
// netlist it is the kit's clock gate, always open: its clock pin is a sink
// of the tree, which gives it the latency of the flops beside it.  Synthesis
// reads that cell in its place (flow/clock_cells.v).

module clock_forward (
  input  logic a,
  output logic y
);

  assign y = a;

endmodule
