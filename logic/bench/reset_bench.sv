// ---------------------------------------------------------------------------
// reset_bench.sv: X and Z outputs of the top after reset
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_bench;

  localparam int RESET_CYCLES = 20;
  localparam int CHECK_CYCLES = 2000;
  localparam int WIDTH        = 16 + 1 + 128 + 1 + 5 + 5 + 1 + 4 + 24 + 56 + 64 + 6 + 8 + 8 + 1 + 2;

  logic          clk = 1'b0;
  logic          rst_n = 1'b0;
  logic [7:0]    reg_addr = '0;
  logic          reg_we = 1'b0;
  logic [15:0]   reg_wdata = '0;
  logic [15:0]   reg_rdata;
  logic [127:0]  tx_word = '0;
  logic          tx_ready;
  logic [127:0]  rx_word;
  logic          rx_valid;
  logic [7:0]    sclk = '0;
  logic          tx_clk = 1'b0;
  logic [7:0]    rx_even = '0;
  logic [7:0]    rx_odd = '0;
  logic [7:0]    mon = '0;
  logic          zq_cmp = 1'b0;
  logic          trim_cmp = 1'b0;
  logic          pu_cmp = 1'b0;
  logic [4:0]    pd_code;
  logic [4:0]    pu_code;
  logic          zq_swap;
  logic [3:0]    odt_trim;
  logic [23:0]   odt_en_b;
  logic [55:0]   vref_code;
  logic [63:0]   dqs_code;
  logic          oe;
  logic          rx_en;
  logic          strobe_en;
  logic          ring_en;
  logic          dither;
  logic          zq_clk_en;
  logic [7:0]    tx_even;
  logic [7:0]    tx_odd;
  logic          half_speed;
  logic          train_pattern;
  logic          word_tick;

  dataslice_logic dut (.*);

  // ---------------------------------------------------------------- clocks

  always #5 clk = !clk;

  initial begin
    #0.21 forever #0.625 tx_clk = !tx_clk;
  end

  // each strobe with its own phase
  for (genvar i = 0; i < 8; i++) begin : strobes
    initial begin
      #(0.13 + 0.149 * i) forever #0.625 sclk[i] = !sclk[i];
    end
  end

  // ---------------------------------------------------------------- analog inputs

  logic [31:0] lfsr = 32'hACE1_2024;

  always #0.3125 begin
    lfsr     = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    rx_even  = lfsr[7:0];
    rx_odd   = lfsr[15:8];
    mon      = lfsr[23:16];
    zq_cmp   = lfsr[24];
    trim_cmp = lfsr[25];
    pu_cmp   = lfsr[26];
  end

  always @(posedge clk)
    tx_word <= {4{lfsr}};

  // ---------------------------------------------------------------- check

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  int               count;

  assign outputs = {reg_rdata, tx_ready, rx_word, rx_valid, pd_code, pu_code, zq_swap,
                    odt_trim, odt_en_b, vref_code, dqs_code, oe, rx_en, strobe_en, ring_en,
                    dither, zq_clk_en, tx_even, tx_odd, half_speed, train_pattern, word_tick};

  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      @(negedge clk);
      for (int i = 0; i < WIDTH; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
    end
    count = 0;
    for (int i = 0; i < WIDTH; i++)
      if (unknown[i])
        count++;
    $display("cycles_checked = %0d", CHECK_CYCLES);
    $display("output_bits = %0d", WIDTH);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
