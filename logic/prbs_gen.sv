// ---------------------------------------------------------------------------
// prbs_gen.sv: PRBS7 generator, 16 bits a cycle
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        load,
  input  logic [6:0]  seed,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [6:0]  state_next;
  logic [15:0] bits;

  // x[n] = x[n-6] ^ x[n-7], state bit 0 holds x[n-1], word bit 0 goes first
  function automatic logic [22:0] advance(input logic [6:0] start);
    logic [6:0]  history;
    logic [15:0] out;
    history = start;
    for (int i = 0; i < 16; i++) begin
      out[i]  = history[5] ^ history[6];
      history = {history[5:0], out[i]};
    end
    return {history, out};
  endfunction

  assign {state_next, bits} = advance(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 7'h7F;
      word  <= '0;
    end else if (load) begin
      state <= seed;
    end else if (en) begin
      state <= state_next;
      word  <= bits;
    end
  end

endmodule
