// ---------------------------------------------------------------------------
// tx_harness.sv: transmit gearbox of two lanes under test
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tx_harness (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tx_clk,
  input  logic        run,
  input  logic        take,
  input  logic [31:0] word,
  output logic        taken,
  output logic [1:0]  tx_even,
  output logic [1:0]  tx_odd
);

  logic core_rst_n;
  logic tx_rst_n;

  reset_sync core_reset (.clk(clk), .arst_n(rst_n), .rst_n(core_rst_n));
  reset_sync tx_reset (.clk(tx_clk), .arst_n(rst_n), .rst_n(tx_rst_n));

  tx_gearbox #(.LANES(2)) transmit (
    .clk      (clk),
    .rst_n    (core_rst_n),
    .tx_clk   (tx_clk),
    .tx_rst_n (tx_rst_n),
    .run      (run),
    .take     (take),
    .word     (word),
    .taken    (taken),
    .tx_even  (tx_even),
    .tx_odd   (tx_odd)
  );

endmodule
