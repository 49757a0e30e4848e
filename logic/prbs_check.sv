// ---------------------------------------------------------------------------
// prbs_check.sv: PRBS7 word checker with lock and free-running reference
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module prbs_check #(
  parameter int COUNT = 1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [15:0] word,
  output logic        locked,
  output logic [4:0]  word_errors,
  output logic [31:0] error_count,
  input  logic        clear
);

  logic [6:0]  reference;
  logic [15:0] predicted;
  logic [15:0] error;
  logic        clean;
  logic [4:0]  errors;

  // ---------------------------------------------------------------- predicted word

  // x[n] = x[n-6] ^ x[n-7], reference bit 0 holds x[n-1], word bit 0 goes first
  assign predicted[0]  = reference[5] ^ reference[6];
  assign predicted[1]  = reference[4] ^ reference[5];
  assign predicted[2]  = reference[3] ^ reference[4];
  assign predicted[3]  = reference[2] ^ reference[3];
  assign predicted[4]  = reference[1] ^ reference[2];
  assign predicted[5]  = reference[0] ^ reference[1];
  assign predicted[6]  = reference[0] ^ reference[5] ^ reference[6];
  assign predicted[7]  = reference[4] ^ reference[6];
  assign predicted[8]  = reference[3] ^ reference[5];
  assign predicted[9]  = reference[2] ^ reference[4];
  assign predicted[10] = reference[1] ^ reference[3];
  assign predicted[11] = reference[0] ^ reference[2];
  assign predicted[12] = reference[1] ^ reference[5] ^ reference[6];
  assign predicted[13] = reference[0] ^ reference[4] ^ reference[5];
  assign predicted[14] = reference[3] ^ reference[4] ^ reference[5] ^ reference[6];
  assign predicted[15] = reference[2] ^ reference[3] ^ reference[4] ^ reference[5];

  // ---------------------------------------------------------------- word check

  // An all-zero history never locks, because it is a fixed point of the
  // recurrence that a stuck-low input would otherwise lock onto.
  assign error = word ^ predicted;
  assign clean = error == 16'd0 && reference != 7'd0;

  // adder tree
  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;
    for (int i = 0; i < 8; i++)
      pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    for (int i = 0; i < 4; i++)
      quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 2; i++)
      octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
    return {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  assign errors = ones(error);

  // Before lock the reference takes the last seven bits received, after it
  // the predicted ones.  Clear empties the history, so the first word after
  // it can only set the history and a lock needs the word after.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference   <= '0;
      locked      <= 1'b0;
      word_errors <= '0;
    end else if (clear) begin
      reference   <= '0;
      locked      <= 1'b0;
      word_errors <= '0;
    end else if (en) begin
      locked      <= locked || clean;
      word_errors <= locked ? errors : 5'd0;
      if (locked)
        reference <= {predicted[9], predicted[10], predicted[11], predicted[12],
                      predicted[13], predicted[14], predicted[15]};
      else
        reference <= {word[9], word[10], word[11], word[12],
                      word[13], word[14], word[15]};
    end
  end

  // ---------------------------------------------------------------- error count

  // word_errors holds until the next word, so the count sees it a cycle late
  if (COUNT != 0) begin : counter
    error_counter count (
      .clk         (clk),
      .rst_n       (rst_n),
      .clear       (clear),
      .en          (en),
      .word_errors (word_errors),
      .error_count (error_count)
    );
  end else begin : no_counter
    assign error_count = '0;
  end

endmodule
