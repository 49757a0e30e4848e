// ---------------------------------------------------------------------------
// register_map.svh: the register map as the benches write and read it
// ---------------------------------------------------------------------------

// Included in the body of a bench top; logic/regs.sv holds the design's own.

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
  localparam logic [7:0] VREF_BASE      = 8'h10;
  localparam logic [7:0] DQS_BASE       = 8'h18;

  // CTRL bits
  localparam int START      = 0;
  localparam int HALF_SPEED = 1;
  localparam int IDLE       = 2;
  localparam int TX_ENABLE  = 3;
  localparam int DITHER     = 4;

  // STATUS bits
  localparam int BUSY       = 0;
  localparam int DONE       = 1;
  localparam int ZQ_FAILED  = 2;
  localparam int VREF_FAIL  = 3;
  localparam int NO_WINDOW  = 4;
  localparam int IDLE_ON    = 5;
  localparam int DATA_VALID = 6;
  localparam int WORD_FAIL  = 7;
