// ---------------------------------------------------------------------------
// reset_bench.sv: unknown outputs through start, idle and restart
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Results are printed as "name = number".  states_reached counts mission,
// idle and mission again, each as the status register shows it, so a run
// stopped by its cycle limit prints fewer than three.

module reset_bench;

  // ---------------------------------------------------------------- registers

  `include "register_map.svh"

  // ---------------------------------------------------------------- run length

  localparam int     RESET_CYCLES = 20;
  localparam int     HOLD_CYCLES  = 100;         // in mission and in idle
  localparam int     ADDRESSES    = 8'h50;       // the register map
  localparam longint CYCLE_LIMIT  = 60_000;
  localparam int     STATES       = 3;

  // short sweeps, so a training takes tens of thousands of core cycles
  localparam int SHORT_COARSE = 16;
  localparam int SHORT_FINE   = 64;
  localparam int SHORT_VREF   = 4;
  localparam int SHORT_DWELL  = 8;
  localparam int SHORT_WINDOW = 2;
  localparam int SHORT_DQS    = 1;
  localparam int SHORT_IDLE   = 16;

  // ---------------------------------------------------------------- logic and sampler

  logic               rst_n     = 1'b1;
  logic [7:0]         reg_addr  = '0;
  logic               reg_we    = 1'b0;
  logic [15:0]        reg_wdata = '0;
  logic [127:0]       tx_word   = '0;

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
  logic               train_pattern;
  logic               word_tick;

  logic [7:0]         model_even;
  logic [7:0]         model_odd;
  logic [7:0]         model_mon;
  logic               model_zq;
  logic               model_trim;
  logic               model_pu;
  logic [15:0]        sent_word;
  logic               sent_launch;
  logic               sent_half;
  longint             sent_count;
  logic [511:0]       tx_history;
  longint             tx_count;
  int                 table_warnings;

  dataslice_logic dut (.*);

  slice_model sampler (
    .clk            (clk),
    .sclk           (sclk),
    .tx_clk         (tx_clk),
    .load           (1'b0),
    .edges_lost     (8'sd0),
    .late_bits      (32'd0),
    .phase_step     (8'd0),
    .stuck          (8'd0),
    .stuck_value    (8'd0),
    .training_word  (train_pattern),
    .word_tick      (word_tick),
    .half_phase     (1'b0),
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
    .rx_even        (model_even),
    .rx_odd         (model_odd),
    .mon            (model_mon),
    .zq_cmp         (model_zq),
    .trim_cmp       (model_trim),
    .pu_cmp         (model_pu),
    .sent_word      (sent_word),
    .sent_launch    (sent_launch),
    .sent_half      (sent_half),
    .sent_count     (sent_count),
    .tx_history     (tx_history),
    .tx_count       (tx_count),
    .table_warnings (table_warnings)
  );

  // ---------------------------------------------------------------- known inputs

  // The sampler indexes its tables with the logic's codes, so an unknown code
  // would come back as an unknown decision.  Such a bit is driven low and
  // counted, so every input of the logic stays known.
  localparam int INPUT_BITS = 8 + 8 + 8 + 1 + 1 + 1;

  logic [INPUT_BITS-1:0] drawn;
  logic [INPUT_BITS-1:0] drawn_known;
  logic [INPUT_BITS-1:0] forced = '0;

  assign drawn = {model_even, model_odd, model_mon, model_zq, model_trim, model_pu};

  for (genvar i = 0; i < INPUT_BITS; i++) begin : known
    assign drawn_known[i] = drawn[i] === 1'b1;
  end

  assign {rx_even, rx_odd, mon, zq_cmp, trim_cmp, pu_cmp} = drawn_known;

  // ---------------------------------------------------------------- outputs checked

  localparam int FIELDS = 22;
  localparam int WIDTH  = 16 + 1 + 128 + 1 + 5 + 5 + 1 + 4 + 24 + 56 + 64 + 1 + 1 + 1 + 1 + 1 + 1 +
                          8 + 8 + 1 + 1 + 1;

  // first output at the top, as in the concatenation below
  string field_names [FIELDS] = '{
    "reg_rdata", "tx_ready", "rx_word", "rx_valid", "pd_code", "pu_code", "zq_swap", "odt_trim",
    "odt_en_b", "vref_code", "dqs_code", "oe", "rx_en", "strobe_en", "ring_en", "dither",
    "zq_clk_en", "tx_even", "tx_odd", "half_speed", "train_pattern", "word_tick"};
  int field_sizes [FIELDS] = '{
    16, 1, 128, 1, 5, 5, 1, 4, 24, 56, 64, 1, 1, 1, 1, 1, 1, 8, 8, 1, 1, 1};

  logic [WIDTH-1:0]  outputs;
  logic [WIDTH-1:0]  unknown = '0;
  logic [FIELDS-1:0] every_field = '1;
  logic [FIELDS-1:0] transmit_fields = '0;
  longint            first_seen [FIELDS];
  longint            last_seen [FIELDS];
  logic              checking = 1'b0;
  longint            cycles = 0;
  longint            tx_edges = 0;

  assign outputs = {reg_rdata, tx_ready, rx_word, rx_valid, pd_code, pu_code, zq_swap, odt_trim,
                    odt_en_b, vref_code, dqs_code, oe, rx_en, strobe_en, ring_en, dither,
                    zq_clk_en, tx_even, tx_odd, half_speed, train_pattern, word_tick};

  // tx_odd and tx_even sit above the last three outputs
  localparam int TX_LOW  = 3;
  localparam int TX_HIGH = 18;

  initial
    for (int field = 0; field < FIELDS; field++) begin
      first_seen[field] = -1;
      last_seen[field]  = -1;
      if (field_names[field] == "tx_even" || field_names[field] == "tx_odd")
        transmit_fields[FIELDS - 1 - field] = 1'b1;
    end

  // first output at the top
  function automatic logic [FIELDS-1:0] unknown_fields();
    return {$isunknown(reg_rdata), $isunknown(tx_ready), $isunknown(rx_word), $isunknown(rx_valid),
            $isunknown(pd_code), $isunknown(pu_code), $isunknown(zq_swap), $isunknown(odt_trim),
            $isunknown(odt_en_b), $isunknown(vref_code), $isunknown(dqs_code), $isunknown(oe),
            $isunknown(rx_en), $isunknown(strobe_en), $isunknown(ring_en), $isunknown(dither),
            $isunknown(zq_clk_en), $isunknown(tx_even), $isunknown(tx_odd), $isunknown(half_speed),
            $isunknown(train_pattern), $isunknown(word_tick)};
  endfunction

  // A bit already marked is masked to a known 0, so the bit loop runs only
  // on an edge with a new unknown bit.
  task automatic mark(input int low, input int high, input logic [FIELDS-1:0] selected);
    logic [FIELDS-1:0] fields;
    if (!$isunknown(outputs) && !$isunknown(drawn))
      return;

    fields = unknown_fields() & selected;
    for (int field = 0; field < FIELDS; field++)
      if (fields[FIELDS - 1 - field]) begin
        if (first_seen[field] < 0)
          first_seen[field] = cycles;
        last_seen[field] = cycles;
      end

    if ($isunknown(outputs & ~unknown))
      for (int i = low; i <= high; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
    for (int i = 0; i < INPUT_BITS; i++)
      if (drawn[i] !== 1'b0 && drawn[i] !== 1'b1)
        forced[i] = 1'b1;
  endtask

  always @(negedge clk)
    if (checking) begin
      cycles++;
      mark(0, WIDTH - 1, every_field);
    end

  always @(negedge tx_clk)
    if (checking) begin
      tx_edges++;
      mark(TX_LOW, TX_HIGH, transmit_fields);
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

  // every register once, so each value is checked
  task automatic read_all();
    logic [15:0] value;
    for (int address = 0; address < ADDRESSES; address++)
      read(8'(address), value);
  endtask

  // ---------------------------------------------------------------- transmit words

  logic [31:0] pattern = 32'hACE1_2024;

  always @(negedge clk) begin
    pattern = pattern ^ (pattern << 13);
    pattern = pattern ^ (pattern >> 17);
    pattern = pattern ^ (pattern << 5);
    tx_word = {pattern, ~pattern, {pattern[15:0], pattern[31:16]}, pattern ^ 32'h5A5A_A5A5};
  end

  // ---------------------------------------------------------------- words moved

  longint received = 0;
  longint sent     = 0;

  always @(negedge clk)
    if (checking) begin
      if (rx_valid === 1'b1)
        received++;
      if (tx_ready === 1'b1)
        sent++;
    end

  // ---------------------------------------------------------------- sequence

  int          reached;
  logic [15:0] status;
  int          ctrl;

  task automatic report();
    int count;
    count = 0;
    for (int i = 0; i < WIDTH; i++)
      if (unknown[i])
        count++;
    for (int field = 0; field < FIELDS; field++)
      if (first_seen[field] >= 0)
        $display("unknown output %s from cycle %0d to cycle %0d", field_names[field], first_seen[field],
                 last_seen[field]);
    $display("cycles_checked = %0d", cycles);
    $display("tx_edges_checked = %0d", tx_edges);
    $display("output_bits = %0d", WIDTH);
    $display("unknown_outputs = %0d", count);
    $display("inputs_forced = %0d", $countones(forced));
    $display("states_reached = %0d", reached);
    $display("words_received = %0d", received);
    $display("words_sent = %0d", sent);
  endtask

  // a state counts once the status shows it, then the run stays there a while
  task automatic enter(input int control, input int bit_index);
    write(CTRL, control);
    do
      read(STATUS, status);
    while (status[bit_index] !== 1'b1 && cycles < CYCLE_LIMIT);
    if (status[bit_index] !== 1'b1)
      return;
    reached++;
    repeat (HOLD_CYCLES) @(negedge clk);
    read_all();
  endtask

  // An asynchronous reset acts on its edge in simulation, so reset falls
  // after time 0, before any clock edge, as a level would act at power-up.
  initial begin
    reached = 0;
    ctrl    = (1 << TX_ENABLE) | (1 << DITHER);
    #1ps;
    rst_n = 1'b0;

    repeat (RESET_CYCLES) @(negedge clk);
    rst_n    =  1'b1;
    checking <= 1'b1;
    repeat (8) @(negedge clk);

    write(SAMPLES_COARSE, SHORT_COARSE);
    write(SAMPLES_FINE, SHORT_FINE);
    write(VREF_SETTLE, SHORT_VREF);
    write(ZQ_DWELL, SHORT_DWELL);
    write(DQS_WINDOW, SHORT_WINDOW);
    write(DQS_SETTLE, SHORT_DQS);
    write(IDLE_SETTLE, SHORT_IDLE);

    // training into mission, idle, then mission again
    enter(ctrl | (1 << START), DATA_VALID);
    if (reached == 1)
      enter(ctrl | (1 << IDLE), IDLE_ON);
    if (reached == 2)
      enter(ctrl, DATA_VALID);

    report();
    $finish;
  end

endmodule
