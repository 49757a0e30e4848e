// ---------------------------------------------------------------------------
// regs.sv: control, status and code registers
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module regs (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [7:0]   reg_addr,
  input  logic         reg_we,
  input  logic [15:0]  reg_wdata,
  output logic [15:0]  reg_rdata,
  output logic         start,
  output logic         half_speed,
  output logic         idle,
  output logic         tx_enable,
  output logic         dither_enable,
  output logic         check_clear,
  output logic [15:0]  samples_coarse,
  output logic [15:0]  samples_fine,
  output logic [7:0]   vref_settle,
  output logic [7:0]   zq_dwell,
  output logic [15:0]  dqs_window,
  output logic [15:0]  idle_settle,
  output logic [15:0]  timeout,
  output logic [7:0]   dqs_settle,
  input  logic [15:0]  status,
  input  logic [4:0]   pd_code,
  input  logic [4:0]   pu_code,
  input  logic [3:0]   odt_trim,
  input  logic [55:0]  vref_code,
  input  logic [15:0]  odt_sel,
  input  logic [7:0]   vref_timeout,
  input  logic [55:0]  peak_low,
  input  logic [55:0]  peak_high,
  input  logic [127:0] fom_120,
  input  logic [127:0] fom_60,
  input  logic [127:0] fom_40,
  input  logic [63:0]  dqs_code,
  input  logic [31:0]  bit_offset,
  input  logic [7:0]   no_window,
  input  logic [7:0]   odd_first,
  input  logic [7:0]   word_delay,
  input  logic [7:0]   word_timeout,
  input  logic [255:0] error_count,
  input  logic [7:0]   locked
);

  // ---------------------------------------------------------------- addresses

  localparam logic [7:0] CTRL           = 8'h00;
  localparam logic [7:0] STATUS         = 8'h01;
  localparam logic [7:0] SAMPLES_COARSE = 8'h02;
  localparam logic [7:0] SAMPLES_FINE   = 8'h03;
  localparam logic [7:0] VREF_SETTLE    = 8'h04;
  localparam logic [7:0] ZQ_DWELL       = 8'h05;
  localparam logic [7:0] DQS_WINDOW     = 8'h06;
  localparam logic [7:0] IDLE_SETTLE    = 8'h07;
  localparam logic [7:0] ZQ_CODES       = 8'h08;
  localparam logic [7:0] TIMEOUT        = 8'h09;
  localparam logic [7:0] DQS_SETTLE     = 8'h0A;
  localparam logic [7:0] PU_CODE        = 8'h0B;
  localparam logic [4:0] VREF_BASE      = 5'h02;   // 0x10 to 0x17
  localparam logic [4:0] DQS_BASE       = 5'h03;   // 0x18 to 0x1F
  localparam logic [4:0] ERRORS_BASE    = 5'h04;   // 0x20 to 0x27
  localparam logic [4:0] LOCK_BASE      = 5'h05;   // 0x28 to 0x2F
  localparam logic [4:0] PEAKS_BASE     = 5'h06;   // 0x30 to 0x37
  localparam logic [4:0] FOM_120_BASE   = 5'h07;   // 0x38 to 0x3F
  localparam logic [4:0] FOM_60_BASE    = 5'h08;   // 0x40 to 0x47
  localparam logic [4:0] FOM_40_BASE    = 5'h09;   // 0x48 to 0x4F

  // ---------------------------------------------------------------- writes

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b0;
      half_speed     <= 1'b0;
      idle           <= 1'b0;
      tx_enable      <= 1'b0;
      dither_enable  <= 1'b0;
      check_clear    <= 1'b0;
      samples_coarse <= 16'd4096;
      samples_fine   <= 16'd65535;
      vref_settle    <= 8'd16;
      zq_dwell       <= 8'd32;
      dqs_window     <= 16'd64;
      idle_settle    <= 16'd200;
      timeout        <= 16'hFFFF;
      dqs_settle     <= 8'd8;
    end else begin
      // start and check_clear last one cycle
      start       <= 1'b0;
      check_clear <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CTRL: begin
            start         <= reg_wdata[0];
            half_speed    <= reg_wdata[1];
            idle          <= reg_wdata[2];
            tx_enable     <= reg_wdata[3];
            dither_enable <= reg_wdata[4];
            check_clear   <= reg_wdata[5];
          end
          SAMPLES_COARSE: samples_coarse <= reg_wdata;
          SAMPLES_FINE:   samples_fine   <= reg_wdata;
          VREF_SETTLE:    vref_settle    <= reg_wdata[7:0];
          ZQ_DWELL:       zq_dwell       <= reg_wdata[7:0];
          DQS_WINDOW:     dqs_window     <= reg_wdata;
          IDLE_SETTLE:    idle_settle    <= reg_wdata;
          TIMEOUT:        timeout        <= reg_wdata;
          DQS_SETTLE:     dqs_settle     <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------- reads

  logic [4:0]  group;
  logic [2:0]  slice;
  logic [31:0] count;
  logic [15:0] errors;
  logic [15:0] read_value;

  assign group  = reg_addr[7:3];
  assign slice  = reg_addr[2:0];
  assign count  = error_count[32 * slice +: 32];
  assign errors = count > 32'd65535 ? 16'hFFFF : count[15:0];

  always_comb begin
    read_value = '0;
    case (reg_addr)
      CTRL:           read_value = {11'b0, dither_enable, tx_enable, idle, half_speed, 1'b0};
      STATUS:         read_value = status;
      SAMPLES_COARSE: read_value = samples_coarse;
      SAMPLES_FINE:   read_value = samples_fine;
      VREF_SETTLE:    read_value = {8'b0, vref_settle};
      ZQ_DWELL:       read_value = {8'b0, zq_dwell};
      DQS_WINDOW:     read_value = dqs_window;
      IDLE_SETTLE:    read_value = idle_settle;
      ZQ_CODES:       read_value = {4'b0, odt_trim, 3'b0, pd_code};
      TIMEOUT:        read_value = timeout;
      DQS_SETTLE:     read_value = {8'b0, dqs_settle};
      PU_CODE:        read_value = {11'b0, pu_code};
      default:
        case (group)
          VREF_BASE:    read_value = {3'b0, vref_timeout[slice], 2'b0,
                                      odt_sel[2 * slice +: 2], 1'b0, vref_code[7 * slice +: 7]};
          DQS_BASE:     read_value = {word_timeout[slice], word_delay[slice], odd_first[slice],
                                      no_window[slice], bit_offset[4 * slice +: 4],
                                      dqs_code[8 * slice +: 8]};
          ERRORS_BASE:  read_value = errors;
          LOCK_BASE:    read_value = {15'b0, locked[slice]};
          PEAKS_BASE:   read_value = {1'b0, peak_high[7 * slice +: 7], 1'b0, peak_low[7 * slice +: 7]};
          FOM_120_BASE: read_value = fom_120[16 * slice +: 16];
          FOM_60_BASE:  read_value = fom_60[16 * slice +: 16];
          FOM_40_BASE:  read_value = fom_40[16 * slice +: 16];
          default:      read_value = '0;
        endcase
    endcase
  end

  // the value of the address of the previous cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule
