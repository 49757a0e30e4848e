// ---------------------------------------------------------------------------
// dqs_harness.sv: strobe sweep of one slice against an eye model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// The DRAM's bit j crosses the slicer from origin + j*ui to origin + (j+1)*ui
// and its strobe rises at origin + 2m*ui.  The delayed edge comes base +
// code*step later and decides the bit it falls in, right when it falls in the
// middle `eye` of the bit and at random elsewhere.

module dqs_harness (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        find_offset,
  input  logic        training_word,
  input  logic        stuck,
  input  logic [31:0] base_ps,
  input  logic [31:0] step_ps,
  input  logic [31:0] eye_permille,
  output logic [7:0]  dqs_code,
  output logic [3:0]  offset,
  output logic        odd_first,
  output logic        busy,
  output logic        done,
  output logic        no_window,
  output logic [15:0] word,
  output logic        popped
);

  localparam real         UI_PS         = 625.0;
  localparam real         ORIGIN_PS     = 3700.0;
  localparam logic [15:0] TRAINING_WORD = 16'h1357;

  logic core_rst_n;
  logic rise_rst_n;
  logic fall_rst_n;
  logic sclk = 1'b0;
  logic rx_even = 1'b0;
  logic rx_odd = 1'b0;

  // ---------------------------------------------------------------- DRAM and eye

  logic [126:0] prbs;

  initial begin
    logic [6:0] state;
    state = 7'h7F;
    for (int i = 0; i < 127; i++) begin
      prbs[i] = state[5] ^ state[6];
      state   = {state[5:0], prbs[i]};
    end
  end

  always begin : strobe
    real    now;
    real    delay;
    real    at;
    real    place;
    longint count;
    longint bit_index;
    logic   value;
    if (rst_n !== 1'b1)
      @(posedge rst_n);
    now   = $realtime * 1000.0;
    delay = $itor(base_ps) + $itor(dqs_code) * $itor(step_ps);
    count = $rtoi($floor((now - ORIGIN_PS - delay) / UI_PS)) + 1;
    at    = ORIGIN_PS + $itor(count) * UI_PS + delay;
    #((at - now) / 1000.0);
    sclk = count % 2 == 0;
    #0.09;
    bit_index = $rtoi($floor((at - ORIGIN_PS) / UI_PS));
    place     = (at - ORIGIN_PS) / UI_PS - $itor(bit_index);
    if (stuck)
      value = 1'b0;
    else if (training_word)
      value = TRAINING_WORD[bit_index % 16];
    else
      value = prbs[bit_index % 127];
    if ((place - 0.5) * 2000.0 > $itor(eye_permille) || (0.5 - place) * 2000.0 > $itor(eye_permille))
      value = 1'($urandom);
    if (sclk)
      rx_even = value;
    else
      rx_odd = value;
  end

  // ---------------------------------------------------------------- slice

  logic        run;
  logic        clear;
  logic        stopped;
  logic [15:0] even_first_word;
  logic [15:0] odd_first_word;
  logic        even_first_locked;
  logic        odd_first_locked;
  logic [4:0]  even_first_errors;
  logic [4:0]  odd_first_errors;
  logic        odd_first_trained;

  reset_sync core_reset (.clk(clk), .arst_n(rst_n), .rst_n(core_rst_n));
  reset_sync #(.FALLING(1'b0)) rise_reset (.clk(sclk), .arst_n(rst_n), .rst_n(rise_rst_n));
  reset_sync #(.FALLING(1'b1)) fall_reset (.clk(sclk), .arst_n(rst_n), .rst_n(fall_rst_n));

  rx_gearbox receive (
    .clk               (clk),
    .rst_n             (core_rst_n),
    .sclk              (sclk),
    .rise_rst_n        (rise_rst_n),
    .fall_rst_n        (fall_rst_n),
    .rx_even           (rx_even),
    .rx_odd            (rx_odd),
    .run               (run),
    .use_probe         (1'b0),
    .odd_first_trained (odd_first_trained),
    .offset            (offset),
    .half_speed        (1'b0),
    .word_delay        (1'b0),
    .stopped           (stopped),
    .popped            (popped),
    .even_first_word   (even_first_word),
    .odd_first_word    (odd_first_word),
    .word              (word),
    .odd_first         (odd_first),
    .rotation          ()
  );

  prbs_check even_first_check (
    .clk         (clk),
    .rst_n       (core_rst_n),
    .en          (popped),
    .word        (even_first_word),
    .locked      (even_first_locked),
    .word_errors (even_first_errors),
    .error_count (),
    .clear       (clear)
  );

  prbs_check odd_first_check (
    .clk         (clk),
    .rst_n       (core_rst_n),
    .en          (popped),
    .word        (odd_first_word),
    .locked      (odd_first_locked),
    .word_errors (odd_first_errors),
    .error_count (),
    .clear       (clear)
  );

  dqs_train strobe_train (
    .clk               (clk),
    .rst_n             (core_rst_n),
    .start             (start),
    .find_offset       (find_offset),
    .cancel            (1'b0),
    .half_speed        (1'b0),
    .word_delay        (1'b0),
    .window            (16'd4),
    .settle            (8'd2),
    .stopped           (stopped),
    .popped            (popped),
    .even_first_word   (even_first_word),
    .odd_first_word    (odd_first_word),
    .even_first_locked (even_first_locked),
    .odd_first_locked  (odd_first_locked),
    .even_first_errors (even_first_errors),
    .odd_first_errors  (odd_first_errors),
    .run               (run),
    .clear             (clear),
    .dqs_code          (dqs_code),
    .offset            (offset),
    .late_word         (),
    .restart_late      (),
    .odd_first         (odd_first_trained),
    .busy              (busy),
    .done              (done),
    .no_window         (no_window)
  );

endmodule
