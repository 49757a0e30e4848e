// ---------------------------------------------------------------------------
// output_latch.sv: the odd half-rate output held for ser2's odd latch
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ser2 takes its even input at the rising edge of its clock and its odd
// input at the falling edge.  Both serializer outputs leave their flops on
// the rising edge, so the odd one passes this latch, open while the transmit
// clock is low: it changes half a period after the even one, and each input
// of ser2 then has a whole period around the edge that takes it.  A flop on
// the falling edge would leave half a period for a flop-to-flop path, which
// misses at ss_100C_1v60.  The latch carries the run reset, as the output
// flops do.  Synthesis reads the kit's latch in its place (flow/clock_cells.v).

module output_latch (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  // Linted alone this file shows its latch; in the whole harness the build
  // of the simulator reports none, as it schedules the block on the clock's
  // edges, so that warning is silenced here only.
  /* verilator lint_off NOLATCH */
  always_latch begin
    if (!rst_n)
      q = 1'b0;
    else if (!clk)
      q = d;
  end
  /* verilator lint_on NOLATCH */

endmodule
