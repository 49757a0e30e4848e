// ---------------------------------------------------------------------------
// prbs_check.sv: PRBS7 checker with lock and free-running reference
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [15:0] word,
  output logic        locked,
  output logic [4:0]  word_errors,
  output logic [31:0] error_count,
  input  logic        clear
);

  localparam logic [4:0] LOCK_BITS = 5'd16;

  typedef struct packed {
    logic [6:0] state;
    logic [4:0] run;
    logic       locked;
    logic [4:0] errors;
  } check_t;

  logic [6:0]  reference;
  logic [4:0]  run;
  logic [32:0] total;
  check_t      next;

  // bit by bit, so lock can fall inside a word
  function automatic check_t check(input logic [6:0] state, input logic [4:0] run_in,
                                   input logic locked_in, input logic [15:0] bits);
    check_t result;
    logic   predicted;
    logic   error;
    result.state  = state;
    result.run    = run_in;
    result.locked = locked_in;
    result.errors = '0;
    for (int i = 0; i < 16; i++) begin
      predicted = result.state[5] ^ result.state[6];
      error     = bits[i] ^ predicted;
      if (result.locked) begin
        result.errors = result.errors + {4'b0, error};
        result.state  = {result.state[5:0], predicted};
      end else begin
        // An all-zero history restarts the run, because it is a fixed point of
        // the recurrence that a stuck-low input would otherwise lock onto.
        if (error || result.state == 7'd0)
          result.run = '0;
        else
          result.run = result.run + 5'd1;
        result.state = {result.state[5:0], bits[i]};
        if (result.run == LOCK_BITS)
          result.locked = 1'b1;
      end
    end
    return result;
  endfunction

  assign next = check(reference, run, locked, word);

  // saturating count
  assign total = {1'b0, error_count} + {28'b0, next.errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference   <= '0;
      run         <= '0;
      locked      <= 1'b0;
      word_errors <= '0;
      error_count <= '0;
    end else if (clear) begin
      run         <= '0;
      locked      <= 1'b0;
      word_errors <= '0;
      error_count <= '0;
    end else if (en) begin
      reference   <= next.state;
      run         <= next.run;
      locked      <= next.locked;
      word_errors <= next.errors;
      error_count <= total[32] ? '1 : total[31:0];
    end
  end

endmodule
