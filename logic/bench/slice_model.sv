// ---------------------------------------------------------------------------
// slice_model.sv: analog slices and DRAM side drawn from model tables
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Time runs on a grid of full-speed bits (625 ps).  The DRAM side launches a
// word on every core clock edge at full speed and on every second one at half
// speed, and the bits of the word launched at core cycle c hold the grid from
// position 16c + data_delay on.  The strobe of slice i is the DRAM's strobe,
// high during the even bits of a word, delayed by the whole-bit offset of the
// slice's code (strobe.hex, full-speed row) plus its late bits and a forced
// phase step.  Each edge decides the bit on the grid at its own time, so a
// whole bit of strobe delay only swaps the halves that hold the bits.

module slice_model #(
  parameter int          SLICES        = 8,
  parameter logic [15:0] TRAINING_WORD = 16'h1357
) (
  // clocks made here
  output logic                 clk,
  output logic [SLICES-1:0]    sclk,
  output logic                 tx_clk,

  // controls of the bench
  input  logic                 load,
  input  logic signed [7:0]    edges_lost,         // at each strobe start; negative adds edges
  input  logic [4*SLICES-1:0]  late_bits,          // strobe lands this many bits late
  input  logic [SLICES-1:0]    phase_step,         // one more bit of strobe delay while high
  input  logic [SLICES-1:0]    stuck,              // slicers hold stuck_value
  input  logic [SLICES-1:0]    stuck_value,
  input  logic                 training_word,      // the DRAM sends the training word
  input  logic                 word_tick,          // the logic's word tick
  input  logic                 half_phase,         // half-speed words start off the word tick

  // from the logic
  input  logic [4:0]           pd_code,
  input  logic [4:0]           pu_code,
  input  logic                 zq_swap,
  input  logic [3:0]           odt_trim,
  input  logic [3*SLICES-1:0]  odt_en_b,
  input  logic [7*SLICES-1:0]  vref_code,
  input  logic [8*SLICES-1:0]  dqs_code,
  input  logic                 rx_en,
  input  logic                 strobe_en,
  input  logic                 ring_en,
  input  logic                 oe,
  input  logic                 half_speed,
  input  logic [SLICES-1:0]    tx_even,
  input  logic [SLICES-1:0]    tx_odd,

  // to the logic
  output logic [SLICES-1:0]    rx_even,
  output logic [SLICES-1:0]    rx_odd,
  output logic [SLICES-1:0]    mon,
  output logic                 zq_cmp,
  output logic                 trim_cmp,
  output logic                 pu_cmp,

  // DRAM words and transmit bits, for the bench's checks
  output logic [15:0]          sent_word,
  output logic                 sent_launch,
  output logic                 sent_half,
  output longint               sent_count,
  output logic [64*SLICES-1:0] tx_history,         // newest bit in bit 63
  output longint               tx_count,
  output int                   table_warnings
);

  // ---------------------------------------------------------------- timing, ps

  localparam int TICK_PS  = 625;
  localparam int RUNT_PS  = 30;                  // spacing of added edges
  localparam int CYCLE_PS = 16 * TICK_PS;
  localparam longint HISTORY = 64;               // core cycles of DRAM words kept
  localparam longint SPAN    = 512;              // grid bits of strobe history

  int     clk_phase_ps;
  int     seed;
  longint data_delay;                            // grid bits from a core edge to its word

  // ---------------------------------------------------------------- tables

  logic [15:0] monitor_table [384];
  logic [39:0] strobe_table  [512];
  logic [0:0]  zq_table      [144];
  string       folder;
  int          loads;

  task automatic read_tables();
    monitor_table[383] = 'x;
    strobe_table[511]  = 'x;
    zq_table[143]      = 'x;
    $readmemh({folder, "/monitor.hex"}, monitor_table);
    $readmemh({folder, "/strobe.hex"}, strobe_table);
    $readmemh({folder, "/zq.hex"}, zq_table);
    if ($isunknown(monitor_table[383]) || $isunknown(strobe_table[511]) || $isunknown(zq_table[143]))
      $fatal(1, "slice_model: the tables in %s are missing or short", folder);

    loads++;

    // the half-speed offset must be the full-speed one halved
    table_warnings = 0;
    for (int code = 0; code < 256; code++)
      if (strobe_table[256 + code][39:32] != (strobe_table[code][39:32] >> 1))
        table_warnings++;
  endtask

  initial begin
    loads = 0;
    if (!$value$plusargs("tables=%s", folder))
      $fatal(1, "slice_model: no +tables=DIR");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("data_delay=%d", data_delay))
      data_delay = 3;
    if (data_delay < 1 || data_delay > 160)
      $fatal(1, "slice_model: +data_delay must lie between 1 and 160");
    if (!$value$plusargs("clk_phase_ps=%d", clk_phase_ps))
      clk_phase_ps = 400;
    if (clk_phase_ps <= 0 || clk_phase_ps >= TICK_PS)
      $fatal(1, "slice_model: +clk_phase_ps must lie between 0 and %0d", TICK_PS);
    read_tables();
  end

  always @(posedge load)
    read_tables();

  // ---------------------------------------------------------------- random draws

  function automatic logic [31:0] xorshift(input logic [31:0] state);
    logic [31:0] x;
    x = state;
    x = x ^ (x << 13);
    x = x ^ (x >> 17);
    x = x ^ (x << 5);
    return x;
  endfunction

  function automatic logic [31:0] first_state(input int stream);
    logic [31:0] x;
    x = 32'(seed) * 32'h9E37_79B9 + 32'(stream) * 32'h85EB_CA6B + 32'h2545_F491;
    if (x == 32'd0)
      x = 32'h1;
    for (int i = 0; i < 4; i++)
      x = xorshift(x);
    return x;
  endfunction

  logic [31:0] monitor_state [SLICES];
  logic [31:0] error_state   [SLICES];
  logic [31:0] runt_state;

  initial begin
    #0;
    for (int i = 0; i < SLICES; i++) begin
      monitor_state[i] = first_state(i);
      error_state[i]   = first_state(SLICES + i);
    end
    runt_state = first_state(2 * SLICES);
  end

  // ---------------------------------------------------------------- core clock

  longint cycle;

  initial begin
    clk   = 1'b0;
    cycle = -1;
    #1ps;
    #((clk_phase_ps - 1) * 1ps);
    forever begin
      cycle = cycle + 1;
      clk   = 1'b1;
      #(CYCLE_PS / 2 * 1ps);
      clk = 1'b0;
      #(CYCLE_PS / 2 * 1ps);
    end
  end

  // ---------------------------------------------------------------- DRAM side

  // words by core cycle: data, half speed, second cycle of a half-speed word
  logic [15:0] launched_word [HISTORY];
  logic        launched_half [HISTORY];
  logic        launched_part [HISTORY];
  logic        launched_ok   [HISTORY];
  logic [6:0]  prbs_state;

  // 16 PRBS7 bits, bit 0 first
  function automatic logic [15:0] prbs_word();
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) begin
      bits[i]    = prbs_state[5] ^ prbs_state[6];
      prbs_state = {prbs_state[5:0], bits[i]};
    end
    return bits;
  endfunction

  initial begin
    for (int i = 0; i < int'(HISTORY); i++)
      launched_ok[i] = 1'b0;
    prbs_state  = 7'h7F;
    sent_word   = '0;
    sent_launch = 1'b0;
    sent_half   = 1'b0;
    sent_count  = 0;
  end

  // The DRAM takes its word timing from the logic's word tick, as it would
  // from the commands: a half-speed word starts on an edge where the tick is
  // high, or low with half_phase.
  always @(posedge clk) begin : launch_word
    int   slot;
    logic launch;
    slot   = int'(cycle % HISTORY);
    launch = !half_speed || word_tick != half_phase;

    if (launch) begin
      sent_word = training_word ? TRAINING_WORD : prbs_word();
      sent_count++;
    end
    sent_launch = launch;
    sent_half   = half_speed;

    launched_word[slot] = sent_word;
    launched_half[slot] = half_speed;
    launched_part[slot] = !launch;
    launched_ok[slot]   = 1'b1;
  end

  // the bit at a grid position: {known, half speed, 1'b0, index in the word, bit}
  function automatic logic [7:0] grid_bit(input longint position);
    longint since;
    longint owner;
    int     slot;
    int     index;
    since = position - data_delay;
    owner = since >= 0 ? since / 16 : -1;
    if (owner < 0 || owner > cycle || cycle - owner >= HISTORY)
      return '0;
    slot = int'(owner % HISTORY);
    if (!launched_ok[slot])
      return '0;
    index = int'(since - 16 * owner);
    if (launched_half[slot])
      index = (index + 16 * int'(launched_part[slot])) >> 1;
    return {1'b1, launched_half[slot], 1'b0, 4'(index), launched_word[slot][index]};
  endfunction

  // the DRAM strobe, high during the even bits of a word
  function automatic logic strobe_at(input logic [7:0] found);
    return found[7] && !found[1];
  endfunction

  // ---------------------------------------------------------------- monitor and ZQ

  function automatic int termination_row(input logic [2:0] legs_b);
    case (legs_b)
      3'b110:  return 0;
      3'b100:  return 1;
      3'b000:  return 2;
      default: return -1;
    endcase
  endfunction

  logic [1:0] zq_delay;
  logic [1:0] trim_delay;
  logic [1:0] pu_delay;

  initial begin
    mon        = '0;
    zq_delay   = '0;
    trim_delay = '0;
    pu_delay   = '0;
    zq_cmp     = 1'b0;
    trim_cmp   = 1'b0;
    pu_cmp     = 1'b0;
  end

  // a new monitor draw for every core cycle, half a cycle ahead of its use
  always @(negedge clk) begin : draw_monitor
    int row;
    for (int i = 0; i < SLICES; i++) begin
      row = termination_row(odt_en_b[3 * i +: 3]);
      monitor_state[i] = xorshift(monitor_state[i]);
      if (rx_en && ring_en && row >= 0)
        mon[i] = monitor_state[i][31:16] < monitor_table[128 * row + int'(vref_code[7 * i +: 7])];
      else
        mon[i] = 1'b0;
    end

    // Comparators settle two core cycles after a code change.  zq.hex holds
    // the pull-down decisions straight and swapped, the trim's, then the
    // pull-up's straight and swapped.
    zq_delay   = {zq_delay[0], zq_table[(zq_swap ? 32 : 0) + int'(pd_code)][0]};
    trim_delay = {trim_delay[0], zq_table[64 + int'(odt_trim)][0]};
    pu_delay   = {pu_delay[0], zq_table[(zq_swap ? 112 : 80) + int'(pu_code)][0]};
    zq_cmp     = zq_delay[1];
    trim_cmp   = trim_delay[1];
    pu_cmp     = pu_delay[1];
  end

  // ---------------------------------------------------------------- strobes and slicers

  logic              history [SPAN];             // DRAM strobe by grid position
  logic [7:0]        now;                        // grid record of this position
  int                delay [SLICES];
  logic [SLICES-1:0] level;
  logic [SLICES-1:0] last;
  logic [SLICES-1:0] plain;                      // started and following the strobe
  logic [SLICES-1:0] enabled;
  logic [SLICES-1:0] following;
  logic [SLICES-1:0] held;
  int                lost  [SLICES];
  int                runts [SLICES];
  logic [SLICES-1:0] adding;
  logic [SLICES-1:0] out;
  logic [SLICES-1:0] even_next;
  logic [SLICES-1:0] odd_next;
  logic [SLICES-1:0] even_due;
  logic [SLICES-1:0] odd_due;
  longint            tick;
  logic              active;

  assign active = strobe_en || oe;

  // strobe delay of each slice in grid bits, again after a table load
  always @(dqs_code, late_bits, phase_step, loads) begin
    for (int i = 0; i < SLICES; i++) begin
      delay[i] = int'(strobe_table[{1'b0, dqs_code[8 * i +: 8]}][39:32]) + int'(late_bits[4 * i +: 4])
                 + int'(phase_step[i]);
      if (delay[i] > int'(SPAN) - 2)
        delay[i] = int'(SPAN) - 2;
    end
  end

  initial begin
    sclk      = '0;
    tx_clk    = 1'b0;
    rx_even   = '0;
    rx_odd    = '0;
    for (int i = 0; i < int'(SPAN); i++)
      history[i] = 1'b0;
    enabled   = '0;
    following = '0;
    held      = '0;
    plain     = '0;
    adding    = '0;
    even_due  = '0;
    odd_due   = '0;
    even_next = '0;
    odd_next  = '0;
    for (int i = 0; i < SLICES; i++) begin
      lost[i]  = 0;
      runts[i] = 0;
    end
  end

  // One pass a grid bit while the strobe or the driver is on.  When both are
  // off the grid stops, so a sweep with both off costs core cycles only.
  initial begin
    forever begin
      if (!active) begin
        sclk    = '0;
        tx_clk  = 1'b0;
        enabled = '0;
        plain   = '0;
        while (!active)
          @(posedge clk);
        #((TICK_PS - clk_phase_ps) * 1ps);
        tick = 16 * cycle + 1;
        for (longint position = tick - SPAN; position < tick; position++)
          history[int'(position & (SPAN - 1))] = position >= 0 && strobe_at(grid_bit(position));
      end

      now     = grid_bit(tick);
      history[int'(tick & (SPAN - 1))] = strobe_at(now);
      tx_clk  = half_speed ? ((tick >> 1) % 2 == 0) : (tick % 2 == 0);

      // A slicer's output changes right after its own edge, in the same time
      // step, because the half that takes it only samples on the other edge.
      strobe_pass();
      rx_even  = (rx_even & ~even_due) | (even_next & even_due);
      rx_odd   = (rx_odd & ~odd_due) | (odd_next & odd_due);
      even_due = '0;
      odd_due  = '0;
      if (adding != '0)
        runt_pass();

      #(TICK_PS * 1ps);
      tick++;
    end
  end

  task automatic strobe_pass();
    logic [31:0] field;
    logic        decided;

    for (int i = 0; i < SLICES; i++) begin
      level[i] = history[int'((tick - longint'(delay[i])) & (SPAN - 1))];
      last[i]  = history[int'((tick - longint'(delay[i]) - 1) & (SPAN - 1))];
    end

    if (!strobe_en) begin
      enabled = '0;
      plain   = '0;
      out     = '0;
    end else begin
      out = sclk;
      for (int i = 0; i < SLICES; i++)
        if (!plain[i])
          start_pass(i);
      out = (out & ~plain) | (level & plain);
    end

    // each edge decides the bit on the grid at its own time
    for (int i = 0; i < SLICES; i++) begin
      if (out[i] != sclk[i]) begin
        field = strobe_table[(now[6] ? 256 : 0) + int'(dqs_code[8 * i +: 8])][31:0];
        if (field != 32'd0)
          error_state[i] = xorshift(error_state[i]);
        decided = stuck[i] ? stuck_value[i] : now[0] ^ (field != 32'd0 && error_state[i] < field);
        if (out[i]) begin
          even_next[i] = decided;
          even_due[i]  = 1'b1;
        end else begin
          odd_next[i] = decided;
          odd_due[i]  = 1'b1;
        end
      end
    end
    sclk = out;
  endtask

  // the start of a strobe: edges lost or added, then the strobe followed
  task automatic start_pass(input int i);
    if (!enabled[i]) begin
      enabled[i]   = 1'b1;
      following[i] = edges_lost <= 0;
      held[i]      = 1'b0;
      lost[i]      = edges_lost > 0 ? int'(edges_lost) : 0;
      runts[i]     = edges_lost < 0 ? -int'(edges_lost) : 0;
      adding[i]    = runts[i] > 0;
    end

    // a lost edge; after an odd count the strobe is high and sclk waits for its low
    if (!following[i] && level[i] != last[i]) begin
      lost[i]--;
      if (lost[i] == 0) begin
        following[i] = 1'b1;
        held[i]      = level[i];
      end
    end

    if (following[i] && !adding[i]) begin
      if (held[i] && !level[i])
        held[i] = 1'b0;
      if (!held[i]) begin
        out[i]   = level[i];
        plain[i] = 1'b1;
      end
    end
  endtask

  // Added edges are runt pulses right after the start, before the strobe is
  // followed; an odd count ends high and sclk holds until the strobe's low.
  task automatic runt_pass();
    while (adding != '0) begin
      #(RUNT_PS * 1ps);
      for (int i = 0; i < SLICES; i++) begin
        if (adding[i]) begin
          sclk[i]    = !sclk[i];
          runt_state = xorshift(runt_state);
          if (sclk[i])
            rx_even[i] = stuck[i] ? stuck_value[i] : runt_state[31];
          else
            rx_odd[i] = stuck[i] ? stuck_value[i] : runt_state[31];
          runts[i]--;
          if (runts[i] == 0) begin
            adding[i] = 1'b0;
            held[i]   = sclk[i];
          end
        end
      end
    end
  endtask

  // ---------------------------------------------------------------- transmit capture

  // ser2 sends the even bit, then the odd one, in each transmit clock period.
  // At a rising edge the even output still holds the bit of the period that
  // ends, and the odd output's latch has just closed on the odd bit after it.
  initial begin
    tx_history = '0;
    tx_count   = 0;
  end

  always @(posedge tx_clk) begin
    for (int i = 0; i < SLICES; i++)
      tx_history[64 * i +: 64] = {tx_odd[i], tx_even[i], tx_history[64 * i + 2 +: 62]};
    tx_count += 2;
  end

endmodule
