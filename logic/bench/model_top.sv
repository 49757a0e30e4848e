// ---------------------------------------------------------------------------
// model_top.sv: Verilator harness of the logic on the model's sampler
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Results are printed as "name = number".  A run that cannot finish prints
// harness_timeout = 1 and stops with an error, and only a finished run prints
// harness_done = 1.

module model_top;

  // ---------------------------------------------------------------- registers

  `include "register_map.svh"

  localparam int LATENCY_MAX   = 64;             // core cycles searched
  localparam int LATENCY_WORDS = 32;             // words that must all match
  localparam longint SENT_KEPT = 256;            // core cycles of sent words kept
  // at half speed the logic keeps the full-speed latency plus three core cycles
  localparam int HALF_EXTRA    = 3;

  // ---------------------------------------------------------------- logic and sampler

  logic               rst_n;
  logic [7:0]         reg_addr;
  logic               reg_we;
  logic [15:0]        reg_wdata;
  logic [127:0]       tx_word;
  logic               load;
  logic signed [7:0]  edges_lost;
  logic [31:0]        late_bits;
  logic [7:0]         phase_step;
  logic [7:0]         stuck;
  logic [7:0]         stuck_value;
  logic               half_phase;

  logic               clk;
  logic [7:0]         sclk;
  logic               tx_clk;
  logic               tx_clk_out;
  logic [15:0]        reg_rdata;
  logic               tx_ready;
  logic [127:0]       rx_word;
  logic               rx_valid;
  logic [7:0]         rx_even;
  logic [7:0]         rx_odd;
  logic [7:0]         mon;
  logic               zq_cmp;
  logic               trim_cmp;
  logic               pu_cmp;
  logic [4:0]         pd_code;
  logic [4:0]         pu_code;
  logic               zq_swap;
  logic [3:0]         odt_trim;
  logic [23:0]        odt_en_b;
  logic [55:0]        vref_code;
  logic [63:0]        dqs_code;
  logic               oe;
  logic               rx_en;
  logic               strobe_en;
  logic               ring_en;
  logic               dither;
  logic               zq_clk_en;
  logic [7:0]         tx_even;
  logic [7:0]         tx_odd;
  logic               half_speed;
  logic               training_word;
  logic               word_tick;
  logic [15:0]        sent_word;
  logic               sent_launch;
  logic               sent_half;
  longint             sent_count;
  logic [511:0]       tx_history;
  longint             tx_count;
  int                 table_warnings;

  dataslice_logic data_logic (
    .clk           (clk),
    .rst_n         (rst_n),
    .reg_addr      (reg_addr),
    .reg_we        (reg_we),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .tx_word       (tx_word),
    .tx_ready      (tx_ready),
    .rx_word       (rx_word),
    .rx_valid      (rx_valid),
    .sclk          (sclk),
    .tx_clk        (tx_clk),
    .tx_clk_out    (tx_clk_out),
    .rx_even       (rx_even),
    .rx_odd        (rx_odd),
    .mon           (mon),
    .zq_cmp        (zq_cmp),
    .trim_cmp      (trim_cmp),
    .pu_cmp        (pu_cmp),
    .pd_code       (pd_code),
    .pu_code       (pu_code),
    .zq_swap       (zq_swap),
    .odt_trim      (odt_trim),
    .odt_en_b      (odt_en_b),
    .vref_code     (vref_code),
    .dqs_code      (dqs_code),
    .oe            (oe),
    .rx_en         (rx_en),
    .strobe_en     (strobe_en),
    .ring_en       (ring_en),
    .dither        (dither),
    .zq_clk_en     (zq_clk_en),
    .tx_even       (tx_even),
    .tx_odd        (tx_odd),
    .half_speed    (half_speed),
    .train_pattern (training_word),
    .word_tick     (word_tick)
  );

  slice_model sampler (
    .clk            (clk),
    .sclk           (sclk),
    .tx_clk         (tx_clk),
    .load           (load),
    .edges_lost     (edges_lost),
    .late_bits      (late_bits),
    .phase_step     (phase_step),
    .stuck          (stuck),
    .stuck_value    (stuck_value),
    .training_word  (training_word),
    .word_tick      (word_tick),
    .half_phase     (half_phase),
    .pd_code        (pd_code),
    .pu_code        (pu_code),
    .zq_swap        (zq_swap),
    .odt_trim       (odt_trim),
    .odt_en_b       (odt_en_b),
    .vref_code      (vref_code),
    .dqs_code       (dqs_code),
    .rx_en          (rx_en),
    .strobe_en      (strobe_en),
    .ring_en        (ring_en),
    .oe             (oe),
    .half_speed     (half_speed),
    .tx_even        (tx_even),
    .tx_odd         (tx_odd),
    .rx_even        (rx_even),
    .rx_odd         (rx_odd),
    .mon            (mon),
    .zq_cmp         (zq_cmp),
    .trim_cmp       (trim_cmp),
    .pu_cmp         (pu_cmp),
    .sent_word      (sent_word),
    .sent_launch    (sent_launch),
    .sent_half      (sent_half),
    .sent_count     (sent_count),
    .tx_history     (tx_history),
    .tx_count       (tx_count),
    .table_warnings (table_warnings)
  );

  // ---------------------------------------------------------------- settings

  string  mode;
  int     samples_coarse;
  int     samples_fine;
  int     vref_settle;
  int     zq_dwell;
  int     dqs_window;
  int     dqs_settle;
  int     idle_settle;
  int     idle_cycles;
  int     lost;
  int     late_slice;
  int     late;
  int     phase;
  longint bits;
  longint cycle_limit;

  initial begin
    if (!$value$plusargs("mode=%s", mode))
      mode = "train";
    if (!$value$plusargs("samples_coarse=%d", samples_coarse))
      samples_coarse = 4096;
    if (!$value$plusargs("samples_fine=%d", samples_fine))
      samples_fine = 65535;
    if (!$value$plusargs("vref_settle=%d", vref_settle))
      vref_settle = 16;
    if (!$value$plusargs("zq_dwell=%d", zq_dwell))
      zq_dwell = 32;
    if (!$value$plusargs("dqs_window=%d", dqs_window))
      dqs_window = 64;
    if (!$value$plusargs("dqs_settle=%d", dqs_settle))
      dqs_settle = 8;
    if (!$value$plusargs("idle_settle=%d", idle_settle))
      idle_settle = 200;
    if (!$value$plusargs("idle_cycles=%d", idle_cycles))
      idle_cycles = 4000;
    if (!$value$plusargs("edges_lost=%d", lost))
      lost = 0;
    if (!$value$plusargs("late_slice=%d", late_slice))
      late_slice = -1;
    if (!$value$plusargs("late_bits=%d", late))
      late = 1;
    if (!$value$plusargs("half_phase=%d", phase))
      phase = 0;
    if (!$value$plusargs("bits=%d", bits))
      bits = 1_000_000;
    if (!$value$plusargs("cycle_limit=%d", cycle_limit))
      cycle_limit = 40_000_000;
    if (mode != "train" && mode != "mission")
      $fatal(1, "model_top: +mode must be train or mission, not %s", mode);
    if (lost < -127 || lost > 127)
      $fatal(1, "model_top: +edges_lost must lie within -127 .. 127");
    if (late_slice >= 8 || late < 0 || late > 15)
      $fatal(1, "model_top: +late_slice must be a slice and +late_bits 0 .. 15");
  end

  // ---------------------------------------------------------------- cycle count and limit

  longint cycles;

  initial cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > cycle_limit) begin
      $display("harness_timeout = 1");
      $fatal(1, "model_top: no result after %0d core cycles", cycle_limit);
    end
  end

  // ---------------------------------------------------------------- register port

  task automatic write(input logic [7:0] address, input int value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = 16'(value);
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  // reg_rdata holds the value of the address of the previous cycle
  task automatic read(input logic [7:0] address, output logic [15:0] value);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    value = reg_rdata;
  endtask

  task automatic wait_status(input int bit_index, input logic wanted);
    logic [15:0] status;
    do
      read(STATUS, status);
    while (status[bit_index] != wanted);
  endtask

  // ---------------------------------------------------------------- sent words and comparison

  logic [15:0] sent_at     [256];
  logic        launched_at [256];
  longint      counted_bits;
  longint      counted_errors;
  int          latency;
  logic        comparing;

  initial begin
    for (int i = 0; i < int'(SENT_KEPT); i++)
      launched_at[i] = 1'b0;
    comparing = 1'b0;
  end

  // both sides are stable half a cycle after the edge that made them
  always @(negedge clk) begin : compare
    int slot;
    int old;
    slot              = int'(cycles % SENT_KEPT);
    sent_at[slot]     = sent_word;
    launched_at[slot] = sent_launch;
    if (comparing && rx_valid) begin
      old = int'((cycles - longint'(latency) + SENT_KEPT) % SENT_KEPT);
      for (int i = 0; i < 8; i++)
        counted_errors += launched_at[old] ? $countones(rx_word[16 * i +: 16] ^ sent_at[old]) : 16;
      counted_bits += 128;
    end
  end

  // The latency in core cycles at which every slice holds the word sent,
  // found once on LATENCY_WORDS words running; 0 when none fits.
  task automatic find_latency(output int found);
    logic [LATENCY_MAX:1] fits;
    int                   words;
    int                   old;
    fits  = '1;
    words = 0;
    while (words < LATENCY_WORDS) begin
      @(negedge clk);
      #1;
      if (rx_valid) begin
        words++;
        for (int candidate = 1; candidate <= LATENCY_MAX; candidate++) begin
          old = int'((cycles - longint'(candidate) + SENT_KEPT) % SENT_KEPT);
          for (int i = 0; i < 8; i++)
            if (!launched_at[old] || rx_word[16 * i +: 16] != sent_at[old])
              fits[candidate] = 1'b0;
        end
      end
    end
    found = 0;
    for (int candidate = LATENCY_MAX; candidate >= 1; candidate--)
      if (fits[candidate])
        found = candidate;
  endtask

  // compare until at least the wanted bits are counted, at the latency found
  task automatic compare_bits(input longint wanted, output longint errors, output longint checked);
    counted_bits   = 0;
    counted_errors = 0;
    comparing      = 1'b1;
    while (counted_bits < wanted)
      @(negedge clk);
    #1;
    comparing = 1'b0;
    errors    = counted_errors;
    checked   = counted_bits;
  endtask

  // ---------------------------------------------------------------- sequence

  logic [15:0] status;
  logic [15:0] value;
  longint      started;
  longint      errors;
  longint      checked;

  task automatic print_codes();
    logic [15:0] pull_up;
    read(ZQ_CODES, value);
    read(PU_CODE, pull_up);
    $display("zq_code = %0d", value[4:0]);
    $display("pu_code = %0d", pull_up[4:0]);
    $display("odt_trim_code = %0d", value[11:8]);
    for (int i = 0; i < 8; i++) begin
      read(VREF_BASE + 8'(i), value);
      case (value[9:8])
        2'd0:    $display("termination_ohm_%0d = 120", i);
        2'd1:    $display("termination_ohm_%0d = 60", i);
        2'd2:    $display("termination_ohm_%0d = 40", i);
        default: $display("termination_ohm_%0d = 0", i);
      endcase
      $display("vref_code_%0d = %0d", i, value[6:0]);
      $display("vref_timeout_%0d = %0d", i, value[12]);
    end
    for (int i = 0; i < 8; i++) begin
      read(DQS_BASE + 8'(i), value);
      $display("dqs_code_%0d = %0d", i, value[7:0]);
      $display("bit_offset_%0d = %0d", i, value[11:8]);
      $display("no_window_%0d = %0d", i, value[12]);
      $display("odd_first_%0d = %0d", i, value[13]);
    end
  endtask

  initial begin
    rst_n       = 1'b0;
    reg_addr    = '0;
    reg_we      = 1'b0;
    reg_wdata   = '0;
    tx_word     = '0;
    load        = 1'b0;
    phase_step  = '0;
    stuck       = '0;
    stuck_value = '0;
    #1ps;
    edges_lost = 8'(lost);
    half_phase = phase != 0;
    late_bits  = '0;
    if (late_slice >= 0)
      late_bits[4 * late_slice +: 4] = 4'(late);

    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);

    write(SAMPLES_COARSE, samples_coarse);
    write(SAMPLES_FINE, samples_fine);
    write(VREF_SETTLE, vref_settle);
    write(ZQ_DWELL, zq_dwell);
    write(DQS_WINDOW, dqs_window);
    write(DQS_SETTLE, dqs_settle);
    write(IDLE_SETTLE, idle_settle);

    // training
    started = cycles;
    write(CTRL, 1 << START);
    do
      read(STATUS, status);
    while (!status[BUSY] && cycles - started < 16);
    do
      read(STATUS, status);
    while (status[BUSY]);
    $display("train_cycles = %0d", cycles - started);
    $display("zq_timeout = %0d", status[ZQ_FAILED]);
    $display("vref_timeout = %0d", status[VREF_FAIL]);
    $display("dqs_no_window = %0d", status[NO_WINDOW]);
    $display("word_timeout = %0d", status[WORD_FAIL]);
    $display("trained = %0d", status[DONE]);
    $display("table_warnings = %0d", table_warnings);
    print_codes();

    if (mode == "mission") begin
      if (!status[DONE])
        $fatal(1, "model_top: training failed, so no mission run");

      // latency found once, at the end of training
      wait_status(DATA_VALID, 1'b1);
      find_latency(latency);
      $display("mission_latency_cycles = %0d", latency);
      if (latency == 0)
        $fatal(1, "model_top: no latency at which every slice holds the words sent");
      compare_bits(bits, errors, checked);
      $display("mission_errors = %0d", errors);
      $display("mission_bits = %0d", checked);

      // idle and back, at the same latency
      write(CTRL, 1 << IDLE);
      wait_status(DATA_VALID, 1'b0);
      repeat (idle_cycles) @(negedge clk);
      write(CTRL, 0);
      wait_status(DATA_VALID, 1'b1);
      compare_bits(bits, errors, checked);
      $display("idle_errors = %0d", errors);
      $display("idle_bits = %0d", checked);

      // half speed without training
      write(CTRL, 1 << HALF_SPEED);
      wait_status(DATA_VALID, 1'b0);
      wait_status(DATA_VALID, 1'b1);
      latency = latency + HALF_EXTRA;
      $display("half_speed_latency_cycles = %0d", latency);
      compare_bits(bits, errors, checked);
      $display("half_speed_errors = %0d", errors);
      $display("half_speed_bits = %0d", checked);
    end

    $display("harness_cycles = %0d", cycles);
    $display("harness_done = 1");
    $finish;
  end

endmodule
