// ---------------------------------------------------------------------------
// dataslice_logic.sv: logic of eight DQ slices and their strobes
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module dataslice_logic (
  input  logic          clk,
  input  logic          rst_n,
  input  logic [7:0]    reg_addr,
  input  logic          reg_we,
  input  logic [15:0]   reg_wdata,
  output logic [15:0]   reg_rdata,
  input  logic [127:0]  tx_word,
  output logic          tx_ready,
  output logic [127:0]  rx_word,
  output logic          rx_valid,
  input  logic [7:0]    sclk,
  input  logic          tx_clk,
  output logic          tx_clk_out,
  input  logic [7:0]    rx_even,
  input  logic [7:0]    rx_odd,
  input  logic [7:0]    mon,
  input  logic          zq_cmp,
  input  logic          trim_cmp,
  input  logic          pu_cmp,
  output logic [4:0]    pd_code,
  output logic [4:0]    pu_code,
  output logic          zq_swap,
  output logic [3:0]    odt_trim,
  output logic [23:0]   odt_en_b,
  output logic [55:0]   vref_code,
  output logic [63:0]   dqs_code,
  output logic          oe,
  output logic          rx_en,
  output logic          strobe_en,
  output logic          ring_en,
  output logic          dither,
  output logic          zq_clk_en,
  output logic [7:0]    tx_even,
  output logic [7:0]    tx_odd,
  output logic          half_speed,
  output logic          train_pattern,
  output logic          word_tick
);

  // ---------------------------------------------------------------- resets

  logic       core_rst_n;
  logic       tx_rst_n;
  logic [7:0] rise_rst_n;
  logic [7:0] fall_rst_n;

  reset_sync core_reset (.clk(clk),    .arst_n(rst_n), .rst_n(core_rst_n));
  reset_sync tx_reset   (.clk(tx_clk), .arst_n(rst_n), .rst_n(tx_rst_n));

  for (genvar i = 0; i < 8; i++) begin : strobe_resets
    reset_sync #(.FALLING(1'b0)) rise_reset (.clk(sclk[i]), .arst_n(rst_n), .rst_n(rise_rst_n[i]));
    reset_sync #(.FALLING(1'b1)) fall_reset (.clk(sclk[i]), .arst_n(rst_n), .rst_n(fall_rst_n[i]));
  end

  // ---------------------------------------------------------------- registers

  logic         start;
  logic         half_speed_request;
  logic         idle_request;
  logic         tx_enable;
  logic         dither_enable;
  logic         register_clear;
  logic [15:0]  samples_coarse;
  logic [15:0]  samples_fine;
  logic [7:0]   vref_settle;
  logic [7:0]   zq_dwell;
  logic [15:0]  dqs_window;
  logic [15:0]  idle_settle;
  logic [15:0]  timeout;
  logic [7:0]   dqs_settle;
  logic [15:0]  status;
  logic [15:0]  odt_sel;
  logic [7:0]   vref_busy;
  logic [7:0]   vref_done;
  logic [7:0]   vref_timeout;
  logic [31:0]  bit_offset;
  logic [7:0]   no_window;
  logic [7:0]   odd_first;
  logic [7:0]   word_delay;
  logic [7:0]   full_delay;
  logic [7:0]   slice_delay;
  logic [7:0]   word_timeout;
  logic [255:0] error_count;
  logic [127:0] fom_120;
  logic [127:0] fom_60;
  logic [127:0] fom_40;
  logic [55:0]  peak_low;
  logic [55:0]  peak_high;
  logic [7:0]   locked;

  regs registers (
    .clk            (clk),
    .rst_n          (core_rst_n),
    .reg_addr       (reg_addr),
    .reg_we         (reg_we),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .start          (start),
    .half_speed     (half_speed_request),
    .idle           (idle_request),
    .tx_enable      (tx_enable),
    .dither_enable  (dither_enable),
    .check_clear    (register_clear),
    .samples_coarse (samples_coarse),
    .samples_fine   (samples_fine),
    .vref_settle    (vref_settle),
    .zq_dwell       (zq_dwell),
    .dqs_window     (dqs_window),
    .idle_settle    (idle_settle),
    .timeout        (timeout),
    .dqs_settle     (dqs_settle),
    .status         (status),
    .pd_code        (pd_code),
    .pu_code        (pu_code),
    .odt_trim       (odt_trim),
    .vref_code      (vref_code),
    .odt_sel        (odt_sel),
    .vref_timeout   (vref_timeout),
    .peak_low       (peak_low),
    .peak_high      (peak_high),
    .fom_120        (fom_120),
    .fom_60         (fom_60),
    .fom_40         (fom_40),
    .dqs_code       (dqs_code),
    .bit_offset     (bit_offset),
    .no_window      (no_window),
    .odd_first      (odd_first),
    .word_delay     (slice_delay),
    .word_timeout   (word_timeout),
    .error_count    (error_count),
    .locked         (locked)
  );

  // ---------------------------------------------------------------- sequence

  logic       zq_start;
  logic       zq_busy;
  logic       zq_done;
  logic       zq_timeout;
  logic       vref_start;
  logic       vref_cancel;
  logic       dqs_start;
  logic       dqs_find_offset;
  logic       dqs_cancel;
  logic [7:0] dqs_busy;
  logic [7:0] dqs_done;
  logic [7:0] restart_late;
  logic       restart_majority;
  logic [7:0] stopped;
  logic [7:0] popped;
  logic       training;
  logic       run;
  logic       tx_run;
  logic       tick;
  logic       control_clear;
  logic       analog_on;
  logic       strobe_on;
  logic       ring_on;
  logic       busy;
  logic       done;
  logic       data_valid;
  logic       idle;
  logic [2:0] step;
  logic       zq_failed;
  logic       vref_failed;
  logic       word_failed;

  slice_ctrl control (
    .clk                (clk),
    .rst_n              (core_rst_n),
    .start              (start),
    .half_speed_request (half_speed_request),
    .idle_request       (idle_request),
    .tx_enable          (tx_enable),
    .idle_settle        (idle_settle),
    .timeout            (timeout),
    .zq_start           (zq_start),
    .zq_busy            (zq_busy),
    .zq_done            (zq_done),
    .zq_timeout         (zq_timeout),
    .vref_start         (vref_start),
    .vref_cancel        (vref_cancel),
    .vref_busy          (vref_busy),
    .vref_done          (vref_done),
    .vref_timeout       (vref_timeout),
    .dqs_start          (dqs_start),
    .dqs_find_offset    (dqs_find_offset),
    .dqs_cancel         (dqs_cancel),
    .dqs_busy           (dqs_busy),
    .dqs_done           (dqs_done),
    .dqs_no_window      (no_window),
    .restart_late       (restart_majority),
    .stopped            (stopped),
    .words              (popped[0] && !training),
    .training           (training),
    .run                (run),
    .tx_run             (tx_run),
    .tick               (tick),
    .check_clear        (control_clear),
    .oe                 (oe),
    .analog_on          (analog_on),
    .strobe_on          (strobe_on),
    .ring_on            (ring_on),
    .train_pattern      (train_pattern),
    .zq_clk_en          (zq_clk_en),
    .half_speed         (half_speed),
    .busy               (busy),
    .done               (done),
    .data_valid         (data_valid),
    .idle               (idle),
    .step               (step),
    .zq_failed          (zq_failed),
    .vref_failed        (vref_failed),
    .word_failed        (word_failed),
    .word_timeout       (word_timeout)
  );

  assign status = {4'b0, half_speed, step, word_failed, data_valid, idle,
                   no_window != 8'd0, vref_failed, zq_failed, done, busy};

  // the strobe path is not needed for the Vref sweeps
  assign rx_en     = analog_on;
  assign strobe_en = strobe_on;
  assign ring_en   = ring_on;
  assign word_tick = tick;

  // slices at the same read latency agree; a majority keeps one odd slice out
  always_comb begin
    logic [3:0] votes;
    votes = '0;
    for (int i = 0; i < 8; i++)
      votes = votes + {3'b0, restart_late[i]};
    restart_majority = votes > 4'd4;
  end

  // ---------------------------------------------------------------- ZQ

  zq_cal zq (
    .clk      (clk),
    .rst_n    (core_rst_n),
    .start    (zq_start),
    .cmp      (zq_cmp),
    .trim_cmp (trim_cmp),
    .pu_cmp   (pu_cmp),
    .dwell    (zq_dwell),
    .pd_code  (pd_code),
    .pu_code  (pu_code),
    .swap     (zq_swap),
    .odt_trim (odt_trim),
    .busy     (zq_busy),
    .done     (zq_done),
    .timeout  (zq_timeout)
  );

  // ---------------------------------------------------------------- dither

  // one bit of the word is the dither
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] dither_word;
  /* verilator lint_on UNUSEDSIGNAL */

  prbs_gen dither_source (
    .clk   (clk),
    .rst_n (core_rst_n),
    .en    (ring_en && dither_enable),
    .load  (1'b0),
    .seed  (7'h7F),
    .word  (dither_word)
  );

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n)
      dither <= 1'b0;
    else
      dither <= ring_en && dither_enable && dither_word[0];
  end

  // ---------------------------------------------------------------- slices

  // a low bit turns a 120 ohm leg on
  function automatic logic [2:0] termination(input logic [1:0] select);
    case (select)
      2'd0:    return 3'b110;
      2'd1:    return 3'b100;
      2'd2:    return 3'b000;
      default: return 3'b111;
    endcase
  endfunction

  logic [127:0] slice_word;
  logic [31:0]  rotation;

  for (genvar i = 0; i < 8; i++) begin : slices
    logic        dqs_run;
    logic        dqs_clear;
    logic        checker_clear;
    logic [3:0]  offset;
    logic        late_word;
    logic        odd_first_trained;
    logic [15:0] even_first_word;
    logic [15:0] odd_first_word;
    logic        even_first_locked;
    logic        odd_first_locked;
    logic [4:0]  even_first_errors;
    logic [4:0]  odd_first_errors;

    // Vref and termination
    hist_train vref (
      .clk            (clk),
      .rst_n          (core_rst_n),
      .start          (vref_start),
      .abort          (vref_cancel),
      .mon            (mon[i]),
      .samples_coarse (samples_coarse),
      .samples_fine   (samples_fine),
      .settle         (vref_settle),
      .vref_code      (vref_code[7 * i +: 7]),
      .odt_sel        (odt_sel[2 * i +: 2]),
      .busy           (vref_busy[i]),
      .done           (vref_done[i]),
      .timeout        (vref_timeout[i]),
      .fom_120        (fom_120[16 * i +: 16]),
      .fom_60         (fom_60[16 * i +: 16]),
      .fom_40         (fom_40[16 * i +: 16]),
      .peak_low       (peak_low[7 * i +: 7]),
      .peak_high      (peak_high[7 * i +: 7])
    );

    assign odt_en_b[3 * i +: 3] = analog_on ? termination(odt_sel[2 * i +: 2]) : 3'b111;

    // receive path
    rx_gearbox receive (
      .clk               (clk),
      .rst_n             (core_rst_n),
      .sclk              (sclk[i]),
      .rise_rst_n        (rise_rst_n[i]),
      .fall_rst_n        (fall_rst_n[i]),
      .rx_even           (rx_even[i]),
      .rx_odd            (rx_odd[i]),
      .run               (training ? dqs_run : run),
      .use_probe         (half_speed),
      .odd_first_trained (odd_first_trained),
      .offset            (offset),
      .half_speed        (half_speed),
      .word_delay        (slice_delay[i]),
      .stopped           (stopped[i]),
      .popped            (popped[i]),
      .even_first_word   (even_first_word),
      .odd_first_word    (odd_first_word),
      .word              (slice_word[16 * i +: 16]),
      .odd_first         (odd_first[i]),
      .rotation          (rotation[4 * i +: 4])
    );

    // one checker for each half order, so the sweep needs no order
    assign checker_clear = dqs_clear || control_clear || register_clear;

    prbs_check #(.COUNT(0)) even_first_check (
      .clk         (clk),
      .rst_n       (core_rst_n),
      .en          (popped[i]),
      .word        (even_first_word),
      .locked      (even_first_locked),
      .word_errors (even_first_errors),
      .error_count (),
      .clear       (checker_clear)
    );

    prbs_check #(.COUNT(0)) odd_first_check (
      .clk         (clk),
      .rst_n       (core_rst_n),
      .en          (popped[i]),
      .word        (odd_first_word),
      .locked      (odd_first_locked),
      .word_errors (odd_first_errors),
      .error_count (),
      .clear       (checker_clear)
    );

    // one count, of the order in use
    error_counter count (
      .clk         (clk),
      .rst_n       (core_rst_n),
      .clear       (checker_clear),
      .en          (popped[i]),
      .word_errors (odd_first[i] ? odd_first_errors : even_first_errors),
      .error_count (error_count[32 * i +: 32])
    );

    assign locked[i] = odd_first[i] ? odd_first_locked : even_first_locked;

    // strobe delay and word offset
    dqs_train strobe (
      .clk               (clk),
      .rst_n             (core_rst_n),
      .start             (dqs_start),
      .find_offset       (dqs_find_offset),
      .cancel            (dqs_cancel),
      .half_speed        (half_speed),
      .word_delay        (full_delay[i]),
      .window            (dqs_window),
      .settle            (dqs_settle),
      .stopped           (stopped[i]),
      .popped            (popped[i]),
      .even_first_word   (even_first_word),
      .odd_first_word    (odd_first_word),
      .even_first_locked (even_first_locked),
      .odd_first_locked  (odd_first_locked),
      .even_first_errors (even_first_errors),
      .odd_first_errors  (odd_first_errors),
      .run               (dqs_run),
      .clear             (dqs_clear),
      .dqs_code          (dqs_code[8 * i +: 8]),
      .offset            (offset),
      .late_word         (late_word),
      .restart_late      (restart_late[i]),
      .odd_first         (odd_first_trained),
      .busy              (dqs_busy[i]),
      .done              (dqs_done[i]),
      .no_window         (no_window[i])
    );

    assign bit_offset[4 * i +: 4] = offset;

    // at half speed the slice waits a word when its start lies past the word
    assign slice_delay[i] = half_speed ? 5'({late_word, offset} - {4'b0, odd_first[i]}) >= 5'd16
                                       : word_delay[i];
  end

  // ---------------------------------------------------------------- word delay

  // Slices restart within a few bits of each other.  When their rotations
  // straddle the word edge at full speed, the slices just past it are a word
  // ahead and wait one word.  The delays of full speed are kept for the
  // half-speed starts.  The rotations are registered, their extremes taken
  // by a tree over two cycles and the delays in the next, a few cycles that
  // every restart waits out.
  logic [31:0] rotation_held;
  logic [7:0]  lows;
  logic [7:0]  highs;
  logic [3:0]  rotation_low;
  logic [3:0]  rotation_high;

  function automatic logic [3:0] lower(input logic [3:0] a, input logic [3:0] b);
    return a < b ? a : b;
  endfunction

  function automatic logic [3:0] higher(input logic [3:0] a, input logic [3:0] b);
    return a > b ? a : b;
  endfunction

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      rotation_held <= '0;
      lows          <= '0;
      highs         <= '0;
      rotation_low  <= '0;
      rotation_high <= '0;
      word_delay    <= '0;
      full_delay    <= '0;
    end else begin
      rotation_held <= rotation;
      for (int i = 0; i < 2; i++) begin
        lows[4 * i +: 4]  <= lower(lower(rotation_held[16 * i +: 4], rotation_held[16 * i + 4 +: 4]),
                                   lower(rotation_held[16 * i + 8 +: 4], rotation_held[16 * i + 12 +: 4]));
        highs[4 * i +: 4] <= higher(higher(rotation_held[16 * i +: 4], rotation_held[16 * i + 4 +: 4]),
                                    higher(rotation_held[16 * i + 8 +: 4], rotation_held[16 * i + 12 +: 4]));
      end
      rotation_low  <= lower(lows[3:0], lows[7:4]);
      rotation_high <= higher(highs[3:0], highs[7:4]);
      for (int i = 0; i < 8; i++)
        word_delay[i] <= rotation_high - rotation_low > 4'd8 && rotation_held[4 * i +: 4] < 4'd8;
      if (!half_speed)
        full_delay <= word_delay;
    end
  end

  // ---------------------------------------------------------------- core data

  // ser2's clock, a leaf of the transmit clock's tree beside the output flops
  clock_forward ser2_clock (
    .a (tx_clk),
    .y (tx_clk_out)
  );

  tx_gearbox #(.LANES(8)) transmit (
    .clk      (clk),
    .rst_n    (core_rst_n),
    .tx_clk   (tx_clk),
    .tx_rst_n (tx_rst_n),
    .run      (tx_run),
    .take     (tx_run && (tick || !half_speed)),
    .word     (tx_word),
    .taken    (tx_ready),
    .tx_even  (tx_even),
    .tx_odd   (tx_odd)
  );

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      rx_word  <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_valid <= popped[0] && !training && data_valid;
      if (popped[0] && !training)
        rx_word <= slice_word;
    end
  end

endmodule
