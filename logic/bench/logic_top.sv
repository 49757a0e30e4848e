// ---------------------------------------------------------------------------
// logic_top.sv: cocotb top of the logic and its sampler
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_top;

  // ---------------------------------------------------------------- driven by cocotb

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

  // ---------------------------------------------------------------- between logic and sampler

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

  // ---------------------------------------------------------------- monitor counts

  // Every count of every sweep, slice i, sweep s (0 to 2 coarse, 3 fine) and
  // code c at 512 i + 128 s + c, taken as hist_train closes the code.
  localparam logic [1:0] STEP = 2'd2;

  logic [15:0] sweep_counts [4096];

  for (genvar i = 0; i < 8; i++) begin : sweeps
    always @(posedge clk)
      if (data_logic.slices[i].vref.state == STEP)
        sweep_counts[512 * i + 128 * (data_logic.slices[i].vref.fine ? 3 :
                     int'(data_logic.slices[i].vref.pass)) +
                     int'(data_logic.slices[i].vref.vref_code)] <= data_logic.slices[i].vref.count;
  end

  // ---------------------------------------------------------------- ring enable

  // ring_en follows the sweeps a cycle late, as it is registered.  Cycles
  // with the ring on are counted by status step, in reset and at half speed,
  // and every cycle that differs from the sweeps of the cycle before.  The
  // cycles of each step and at half speed show which states were visited.
  logic [31:0] step_cycles [8];
  int          half_cycles;
  logic [31:0] ring_steps [8];
  int          ring_reset;
  int          ring_half;
  int          ring_coarse;
  int          ring_fine;
  int          ring_stray;
  int          ring_missing;
  logic        swept;

  initial begin
    for (int i = 0; i < 8; i++) begin
      step_cycles[i] = '0;
      ring_steps[i]  = '0;
    end
    half_cycles  = 0;
    ring_reset   = 0;
    ring_half    = 0;
    ring_coarse  = 0;
    ring_fine    = 0;
    ring_stray   = 0;
    ring_missing = 0;
    swept        = 1'b0;
  end

  always @(negedge clk) begin
    if (!rst_n) begin
      if (ring_en !== 1'b0)
        ring_reset++;
    end else begin
      step_cycles[data_logic.step]++;
      if (half_speed)
        half_cycles++;
      if (ring_en === 1'b1) begin
        ring_steps[data_logic.step]++;
        if (half_speed)
          ring_half++;
        if (data_logic.slices[0].vref.fine)
          ring_fine++;
        else
          ring_coarse++;
        if (!swept)
          ring_stray++;
      end else if (ring_en !== 1'b0 || swept) begin
        ring_missing++;
      end
    end
    swept = rst_n && data_logic.vref_busy != '0;
  end

  initial begin
    rst_n       = 1'b0;
    reg_addr    = '0;
    reg_we      = 1'b0;
    reg_wdata   = '0;
    tx_word     = '0;
    load        = 1'b0;
    edges_lost  = '0;
    late_bits   = '0;
    phase_step  = '0;
    stuck       = '0;
    stuck_value = '0;
    half_phase  = 1'b0;
  end

endmodule
