// ---------------------------------------------------------------------------
// tx_gearbox.sv: FIFO from core and 8:1 serializers for ser2
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// The transmit clock side starts reading when it sees the second word
// written and then reads a word every eight periods, the rate the core
// writes at, so it needs no read pointer back.  One start decision serves
// every lane, so the lanes stay on the same bit.
//
// The core raises go with the second word written and drops it with run;
// two plain flops take it to the transmit clock, and a copy in each lane
// starts that lane's Johnson counter of plain flops, held at phase 0 by the
// gate in its feedback until then.  Its last bit, inverted, is the lane's
// word clock: its falling edge loads the first four bits of each half-rate
// stream from the FIFO, its rising edge the last four and moves the read
// pointer, and each half is read from four transmit clock periods after its
// load on, so those paths have four periods.  The 8:1 serializer is four
// stages of flops with one two-input gate each: a NAND of each bit and its
// registered one-hot phase, then NAND, NOR and NAND trees of pairs.  Only the
// read pointer, the word registers and the output flops carry the run reset.
// The odd output then passes a latch open while the transmit clock is low, so
// that it changes half a period after the even one, when ser2's odd latch
// is closed.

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
  logic                go;
  logic [16*LANES-1:0] entries [4];

  function automatic logic [1:0] entry(input logic [3:0] code);
    return {code[1] ^ code[3], ^code};
  endfunction

  assign taken = take && run_core;

  // go rises with the second word written and falls with run
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_core <= 1'b0;
      written  <= '0;
      go       <= 1'b0;
      for (int i = 0; i < 4; i++)
        entries[i] <= '0;
    end else begin
      run_core <= run;
      if (!run_core)
        written <= '0;
      else if (taken)
        written <= {written[2:0], !written[3]};
      if (!run_core)
        go <= 1'b0;
      else if (taken && written == 4'b0001)
        go <= 1'b1;
      if (taken)
        entries[entry(written)] <= word;
    end
  end

  // ---------------------------------------------------------------- transmit clock side

  logic run_rst_n;
  logic go_meta;
  logic go_sync;

  // run is low whenever the domain reset changes, so the AND cannot glitch
  reset_sync run_reset (
    .clk    (tx_clk),
    .arst_n (tx_rst_n & run_core),
    .rst_n  (run_rst_n)
  );

  // plain flops: go is known from reset on, so these are two edges later
  always_ff @(posedge tx_clk) begin
    go_meta <= go;
    go_sync <= go_meta;
  end

  // one-hot phase of a Johnson state, a NOR of the counter and its complement
  function automatic logic [7:0] phases(input logic [3:0] code, input logic [3:0] code_b);
    return {!(code_b[3] | code[2]), !(code_b[2] | code[1]), !(code_b[1] | code[0]),
            !(code_b[3] | code_b[0]), !(code_b[2] | code[3]), !(code_b[1] | code[2]),
            !(code_b[0] | code[1]), !(code[3] | code[0])};
  endfunction

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic        go_lane;
    logic        started;
    logic [3:0]  johnson;
    logic [3:0]  johnson_b;
    logic        clock_bit;
    logic [7:0]  state;
    logic [7:0]  phase;
    logic        word_clock;
    logic [1:0]  read;
    logic [15:0] next;
    logic [3:0]  even_low;
    logic [3:0]  even_high;
    logic [3:0]  odd_low;
    logic [3:0]  odd_high;
    logic [7:0]  even_word;
    logic [7:0]  odd_word;
    logic [7:0]  even_taken;
    logic [7:0]  odd_taken;
    logic [3:0]  even_pairs;
    logic [3:0]  odd_pairs;
    logic [1:0]  even_halves;
    logic [1:0]  odd_halves;
    logic        even_bit;
    logic        odd_bit;

    // Two start flops of its own in every lane, and a copy of the counter's
    // last bit for the clock, all kept from being merged: one flop cannot
    // drive eight lanes' counters at 800 MHz, nor a clock and a counter's
    // feedback.  Placed, the lanes lie too far apart for the flag to reach
    // every lane's start flop in one period from the synchronizer (design
    // notes, 12), so it takes two, one flop on the way in each lane.
    (* keep *)
    always_ff @(posedge tx_clk) begin
      go_lane   <= go_sync;
      started   <= go_lane;
      johnson   <= {johnson[2:0], !johnson[3] && started};
      johnson_b <= {johnson_b[2:0], !(johnson_b[3] && started)};
      clock_bit <= johnson[2];
    end

    // Bit k of a word is read on the edge k + 7 after the counter leaves
    // phase 0, the first half four edges after its load and the second half
    // four edges after its own, so phase k is registered from state 6 + k.
    always_ff @(posedge tx_clk)
      phase <= {state[5:0], state[7:6]};

    assign state      = phases(johnson, johnson_b);

    // the word clock is the counter's last bit, inverted
    clock_inverter word_clock_driver (
      .a (clock_bit),
      .y (word_clock)
    );

    // ------------------------------------------------ word clock

    always_ff @(negedge word_clock or negedge run_rst_n) begin
      if (!run_rst_n) begin
        even_low <= '0;
        odd_low  <= '0;
      end else begin
        for (int i = 0; i < 4; i++) begin
          even_low[i] <= next[2 * i];
          odd_low[i]  <= next[2 * i + 1];
        end
      end
    end

    // two-bit Johnson read pointer 00, 01, 11, 10, moved after the second half
    always_ff @(posedge word_clock or negedge run_rst_n) begin
      if (!run_rst_n) begin
        even_high <= '0;
        odd_high  <= '0;
        read      <= '0;
      end else begin
        for (int i = 0; i < 4; i++) begin
          even_high[i] <= next[2 * i + 8];
          odd_high[i]  <= next[2 * i + 9];
        end
        read <= {read[0], !read[1]};
      end
    end

    assign even_word = {even_high, even_low};
    assign odd_word  = {odd_high, odd_low};
    assign next      = read[1] ? (read[0] ? entries[2][16 * lane +: 16] : entries[3][16 * lane +: 16])
                               : (read[0] ? entries[1][16 * lane +: 16] : entries[0][16 * lane +: 16]);

    // ------------------------------------------------ 8:1 serializers

    always_ff @(posedge tx_clk) begin
      even_taken <= ~(even_word & phase);
      odd_taken  <= ~(odd_word & phase);
      for (int i = 0; i < 4; i++) begin
        even_pairs[i] <= !(even_taken[2 * i] & even_taken[2 * i + 1]);
        odd_pairs[i]  <= !(odd_taken[2 * i] & odd_taken[2 * i + 1]);
      end
      for (int i = 0; i < 2; i++) begin
        even_halves[i] <= !(even_pairs[2 * i] | even_pairs[2 * i + 1]);
        odd_halves[i]  <= !(odd_pairs[2 * i] | odd_pairs[2 * i + 1]);
      end
    end

    // the output flops are known from reset on, with or without a clock
    always_ff @(posedge tx_clk or negedge run_rst_n) begin
      if (!run_rst_n) begin
        even_bit <= 1'b0;
        odd_bit  <= 1'b0;
      end else begin
        even_bit <= !(even_halves[0] & even_halves[1]);
        odd_bit  <= !(odd_halves[0] & odd_halves[1]);
      end
    end

    // the odd bit half a period after the even one, for ser2's odd latch
    assign tx_even[lane] = even_bit;
    output_latch odd_retime (
      .clk   (tx_clk),
      .rst_n (run_rst_n),
      .d     (odd_bit),
      .q     (tx_odd[lane])
    );
  end

endmodule
