// ---------------------------------------------------------------------------
// error_counter.sv: saturating count of a checker's word errors
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// The count adds the registered word_errors a cycle after the word, so it
// lags word_errors by one cycle.  The high part's increment and its all-ones
// test come from the register alone, so only the five-bit sum's carry meets
// them at the end.

module error_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        en,
  input  logic [4:0]  word_errors,
  output logic [31:0] error_count
);

  logic        pending;
  logic [5:0]  low_sum;
  logic [26:0] high;
  logic [26:0] high_next;
  logic        full;

  assign low_sum   = {1'b0, error_count[4:0]} + {1'b0, word_errors};
  assign high      = error_count[31:5];
  assign high_next = high + 27'd1;
  assign full      = low_sum[5] && high == '1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending     <= 1'b0;
      error_count <= '0;
    end else if (clear) begin
      pending     <= 1'b0;
      error_count <= '0;
    end else begin
      pending <= en;
      if (pending)
        error_count <= full ? '1 : {low_sum[5] ? high_next : high, low_sum[4:0]};
    end
  end

endmodule
