// ---------------------------------------------------------------------------
// reset_sync.sv: reset with asynchronous assert, synchronous release
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_sync #(
  parameter logic FALLING = 1'b0
) (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic meta;

  if (FALLING) begin : falling
    always_ff @(negedge clk or negedge arst_n) begin
      if (!arst_n) begin
        meta  <= 1'b0;
        rst_n <= 1'b0;
      end else begin
        meta  <= 1'b1;
        rst_n <= meta;
      end
    end
  end else begin : rising
    always_ff @(posedge clk or negedge arst_n) begin
      if (!arst_n) begin
        meta  <= 1'b0;
        rst_n <= 1'b0;
      end else begin
        meta  <= 1'b1;
        rst_n <= meta;
      end
    end
  end

endmodule
