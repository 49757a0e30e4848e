// ---------------------------------------------------------------------------
// rx_gearbox.sv: strobe capture, 1:8 deserializer and FIFO into core
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Word boundary.  The capture starts on the core clock edge where run_core
// rises, which the sequencer places at a word tick, or at half speed a core
// cycle later when the DRAM's words start there.  Each half samples run in a
// two-flop synchronizer on its control edge, the strobe edge opposite to the
// one that takes its bits, and its word holds the eight bits taken from the
// first data edge after the second control edge that sees run.  The boundary
// is a fixed time after the core clock, which holds the DRAM's word, so a
// strobe that lost or added edges while run was low comes back on the same
// bit.  Which half holds the first bit (odd_first) depends on the strobe
// phase and is trained.  The halves never exchange data in the strobe domain,
// because a half-period path does not close at 800 MHz.
//
// The core reads on a fixed schedule after the restart, not on the FIFO
// flags, so the word latency is the same after every restart and in every
// slice.  The first word is taken three core cycles after the edge that
// starts the capture at full speed and six at half speed, at least 1.5 words
// after its last possible write and 1.2 words before its entry is written
// again.  The synchronized pointers only drain the FIFO while run is low.

module rx_gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        rise_rst_n,
  input  logic        fall_rst_n,
  input  logic        rx_even,
  input  logic        rx_odd,
  input  logic        run,
  input  logic        use_probe,
  input  logic        odd_first_trained,
  input  logic [3:0]  offset,
  input  logic        half_speed,
  input  logic        word_delay,
  output logic        stopped,
  output logic        popped,
  output logic [15:0] even_first_word,
  output logic [15:0] odd_first_word,
  output logic [15:0] word,
  output logic        odd_first,
  output logic [3:0]  rotation
);

  localparam logic [3:0] DRAIN_CYCLES = 4'd15;
  localparam logic [2:0] FULL_LEAD    = 3'd2;   // first word taken 3 cycles after start
  localparam logic [2:0] HALF_LEAD    = 3'd5;   // and 6 at half speed

  logic        run_core;
  logic        even_running;
  logic        odd_running;
  logic [3:0]  even_pointer;
  logic [3:0]  odd_pointer;
  logic [31:0] even_entries;
  logic [31:0] odd_entries;

  // ---------------------------------------------------------------- strobe halves

  // the even slicer decides on the rising edge and is taken on the falling one
  deserializer #(.FALLING(1'b1)) even_half (
    .sclk    (sclk),
    .rst_n   (rise_rst_n),
    .run     (run_core),
    .data    (rx_even),
    .running (even_running),
    .pointer (even_pointer),
    .entries (even_entries)
  );

  deserializer #(.FALLING(1'b0)) odd_half (
    .sclk    (sclk),
    .rst_n   (fall_rst_n),
    .run     (run_core),
    .data    (rx_odd),
    .running (odd_running),
    .pointer (odd_pointer),
    .entries (odd_entries)
  );

  // ---------------------------------------------------------------- order probe

  // The even half's control edge is the rising one.  When its run flag rises,
  // alone has sampled the odd half's flag half a strobe period after that
  // can change: the even half started first if the odd one was not yet
  // running.  That closes at 400 MHz only, so the result is used at half
  // speed only and the path is bounded for that rate.
  logic alone;
  logic alone_delayed;
  logic running_delayed;
  logic rise;
  logic even_first;

  always_ff @(posedge sclk or negedge rise_rst_n) begin
    if (!rise_rst_n) begin
      alone           <= 1'b0;
      alone_delayed   <= 1'b0;
      running_delayed <= 1'b0;
      rise            <= 1'b0;
      even_first      <= 1'b0;
    end else begin
      alone           <= !odd_running;
      alone_delayed   <= alone;
      running_delayed <= even_running;
      rise            <= even_running & !running_delayed;
      if (rise)
        even_first <= alone_delayed;
    end
  end

  // ---------------------------------------------------------------- core side

  logic [3:0]  even_written;
  logic [3:0]  odd_written;
  logic        even_first_core;
  logic [3:0]  even_read;
  logic [3:0]  odd_read;
  logic        even_empty;
  logic        odd_empty;
  logic [2:0]  lead;
  logic        phase;
  logic        pop_pair;
  logic        pop_even;
  logic        pop_odd;
  logic [7:0]  even_data;
  logic [7:0]  odd_data;
  logic [3:0]  stop_count;
  logic        even_last;
  logic [15:0] ordered;
  logic [15:0] cur;
  logic [15:0] prev;
  logic [15:0] older;
  logic [5:0]  start_bit;
  logic [47:0] window;

  synchronizer #(.WIDTH(4)) even_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (even_pointer),
    .q     (even_written)
  );

  synchronizer #(.WIDTH(4)) odd_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (odd_pointer),
    .q     (odd_written)
  );

  synchronizer #(.WIDTH(1)) order_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (even_first),
    .q     (even_first_core)
  );

  function automatic logic [3:0] johnson_next(input logic [3:0] code);
    return {code[2:0], !code[3]};
  endfunction

  // entry of a Johnson code, its count modulo four
  function automatic logic [1:0] entry(input logic [3:0] code);
    return {code[1] ^ code[3], ^code};
  endfunction

  function automatic logic [15:0] interleave(input logic [7:0] even, input logic [7:0] odd);
    logic [15:0] bits;
    for (int i = 0; i < 8; i++) begin
      bits[2 * i]     = even[i];
      bits[2 * i + 1] = odd[i];
    end
    return bits;
  endfunction

  assign even_empty = even_read == even_written;
  assign odd_empty  = odd_read == odd_written;
  assign pop_pair   = run_core && lead == (half_speed ? HALF_LEAD : FULL_LEAD) &&
                      (!half_speed || !phase);
  assign pop_even   = run_core ? pop_pair : !even_empty;
  assign pop_odd    = run_core ? pop_pair : !odd_empty;
  assign stopped    = !run_core && stop_count == DRAIN_CYCLES && even_empty && odd_empty;

  assign even_data = even_entries[8 * entry(even_read) +: 8];
  assign odd_data  = odd_entries[8 * entry(odd_read) +: 8];

  // trained order at full speed, probed order at half speed
  assign odd_first = use_probe ? !even_first_core : odd_first_trained;
  assign rotation  = offset - {3'b0, odd_first};
  assign ordered   = odd_first ? interleave({even_data[6:0], even_last}, odd_data)
                               : interleave(even_data, odd_data);

  // the word starts rotation bits before the newest word, or a word earlier
  assign window    = {cur, prev, older};
  assign start_bit = 6'd32 - {2'b0, rotation} - {1'b0, word_delay, 4'b0};
  assign word      = 16'(window >> start_bit);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_core        <= 1'b0;
      lead            <= '0;
      phase           <= 1'b0;
      even_read       <= '0;
      odd_read        <= '0;
      stop_count      <= '0;
      even_last       <= 1'b0;
      even_first_word <= '0;
      odd_first_word  <= '0;
      cur             <= '0;
      prev            <= '0;
      older           <= '0;
      popped          <= 1'b0;
    end else begin
      run_core <= run;
      popped   <= pop_pair;

      // read schedule, a word every core cycle or every second one
      if (!run_core) begin
        lead  <= '0;
        phase <= 1'b0;
      end else if (lead != (half_speed ? HALF_LEAD : FULL_LEAD)) begin
        lead <= lead + 3'd1;
      end else begin
        phase <= !phase;
      end

      if (run_core)
        stop_count <= '0;
      else if (stop_count != DRAIN_CYCLES)
        stop_count <= stop_count + 4'd1;

      if (pop_even)
        even_read <= johnson_next(even_read);
      if (pop_odd)
        odd_read <= johnson_next(odd_read);

      if (pop_pair) begin
        even_last       <= even_data[7];
        even_first_word <= interleave(even_data, odd_data);
        odd_first_word  <= interleave({even_data[6:0], even_last}, odd_data);
        cur             <= ordered;
        prev            <= cur;
        older           <= prev;
      end
    end
  end

endmodule
