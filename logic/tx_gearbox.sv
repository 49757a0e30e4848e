// ---------------------------------------------------------------------------
// tx_gearbox.sv: FIFO from core and 8:1 serializers for ser2
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// The transmit clock side starts reading when it sees the second word
// written and then reads a word every eight periods, the rate the core
// writes at, so it needs no read pointer back.  run clears the whole transmit
// clock side at once, because nothing there outlives a stop.  One start
// decision serves every lane, so the lanes stay on the same bit.

module tx_gearbox #(
  parameter int LANES = 8
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                tx_clk,
  input  logic                tx_rst_n,
  input  logic                run,
  input  logic                take,
  input  logic [16*LANES-1:0] word,
  output logic                taken,
  output logic [LANES-1:0]    tx_even,
  output logic [LANES-1:0]    tx_odd
);

  // ---------------------------------------------------------------- core side

  logic                run_core;
  logic [3:0]          written;
  logic [16*LANES-1:0] entries [4];

  function automatic logic [1:0] entry(input logic [3:0] code);
    return {code[1] ^ code[3], ^code};
  endfunction

  assign taken = take && run_core;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_core <= 1'b0;
      written  <= '0;
      for (int i = 0; i < 4; i++)
        entries[i] <= '0;
    end else begin
      run_core <= run;
      if (!run_core)
        written <= '0;
      else if (taken)
        written <= {written[2:0], !written[3]};
      if (taken)
        entries[entry(written)] <= word;
    end
  end

  // ---------------------------------------------------------------- transmit clock side

  logic       run_rst_n;
  logic [2:1] written_sync;
  logic       second;

  // run is low whenever the domain reset changes, so the AND cannot glitch
  reset_sync run_reset (
    .clk    (tx_clk),
    .arst_n (tx_rst_n & run_core),
    .rst_n  (run_rst_n)
  );

  synchronizer #(.WIDTH(2)) written_to_tx (
    .clk   (tx_clk),
    .rst_n (tx_rst_n),
    .d     (written[2:1]),
    .q     (written_sync)
  );

  // Johnson code 0011, two words written
  always_ff @(posedge tx_clk or negedge run_rst_n) begin
    if (!run_rst_n)
      second <= 1'b0;
    else
      second <= written_sync[1] & !written_sync[2];
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic        started;
    logic [7:0]  slot;
    logic        load;
    logic [1:0]  read;
    logic        lead;
    logic [15:0] low;
    logic [15:0] high;
    logic [15:0] next;
    logic [7:0]  even_shift;
    logic [7:0]  odd_shift;
    logic [7:0]  next_even;
    logic [7:0]  next_odd;

    for (genvar i = 0; i < 8; i++) begin : split
      assign next_even[i] = next[2 * i];
      assign next_odd[i]  = next[2 * i + 1];
    end

    // two-bit Johnson read pointer 00, 01, 11, 10 and a two-stage entry select
    always_ff @(posedge tx_clk or negedge run_rst_n) begin
      if (!run_rst_n) begin
        started    <= 1'b0;
        slot       <= 8'b0000_0001;
        load       <= 1'b0;
        read       <= '0;
        lead       <= 1'b1;
        low        <= '0;
        high       <= '0;
        next       <= '0;
        even_shift <= '0;
        odd_shift  <= '0;
      end else begin
        started    <= started | second;
        slot       <= {slot[6:0] & {7{started}}, slot[7] | !started};
        load       <= slot[7];
        lead       <= !read[1];
        read       <= load ? {read[0], lead} : read;
        low        <= read[0] ? entries[1][16 * lane +: 16] : entries[0][16 * lane +: 16];
        high       <= read[0] ? entries[2][16 * lane +: 16] : entries[3][16 * lane +: 16];
        next       <= read[1] ? high : low;
        even_shift <= load ? next_even : {1'b0, even_shift[7:1]};
        odd_shift  <= load ? next_odd : {1'b0, odd_shift[7:1]};
      end
    end

    assign tx_even[lane] = even_shift[0];
    assign tx_odd[lane]  = odd_shift[0];
  end

endmodule
