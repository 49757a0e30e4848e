// ---------------------------------------------------------------------------
// rx_harness.sv: receive gearbox and word offset search under test
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module rx_harness (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        rx_even,
  input  logic        rx_odd,
  input  logic        run,
  input  logic        half_speed,
  input  logic        find_offset,
  output logic [15:0] word,
  output logic        popped,
  output logic        stopped,
  output logic [15:0] even_first_word,
  output logic [15:0] odd_first_word,
  output logic [3:0]  offset,
  output logic        odd_first,
  output logic        odd_first_trained,
  output logic [3:0]  rotation,
  output logic        restart_late,
  output logic        busy,
  output logic        done
);

  logic core_rst_n;
  logic rise_rst_n;
  logic fall_rst_n;
  logic late_word;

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
    .use_probe         (half_speed),
    .odd_first_trained (odd_first_trained),
    .offset            (offset),
    .half_speed        (half_speed),
    .word_delay        (half_speed && 5'({late_word, offset} - {4'b0, odd_first}) >= 5'd16),
    .stopped           (stopped),
    .popped            (popped),
    .even_first_word   (even_first_word),
    .odd_first_word    (odd_first_word),
    .word              (word),
    .odd_first         (odd_first),
    .rotation          (rotation)
  );

  // only the word offset search runs here
  dqs_train strobe (
    .clk               (clk),
    .rst_n             (core_rst_n),
    .start             (1'b0),
    .find_offset       (find_offset),
    .cancel            (1'b0),
    .half_speed        (half_speed),
    .word_delay        (1'b0),
    .window            (16'd4),
    .settle            (8'd2),
    .stopped           (stopped),
    .popped            (popped),
    .even_first_word   (even_first_word),
    .odd_first_word    (odd_first_word),
    .even_first_locked (1'b0),
    .odd_first_locked  (1'b0),
    .even_first_errors (5'd0),
    .odd_first_errors  (5'd0),
    .run               (),
    .clear             (),
    .dqs_code          (),
    .offset            (offset),
    .late_word         (late_word),
    .restart_late      (restart_late),
    .odd_first         (odd_first_trained),
    .busy              (busy),
    .done              (done),
    .no_window         ()
  );

endmodule
