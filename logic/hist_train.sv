// ---------------------------------------------------------------------------
// hist_train.sv: Vref and termination training by monitor histograms
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module hist_train (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  // port name fixed by the logic interface, no C++ clash in this design
  /* verilator lint_off SYMRSVDWORD */
  input  logic        abort,
  /* verilator lint_on SYMRSVDWORD */
  input  logic        mon,
  input  logic [15:0] samples_coarse,
  input  logic [15:0] samples_fine,
  input  logic [7:0]  settle,
  output logic [6:0]  vref_code,
  output logic [1:0]  odt_sel,
  output logic        busy,
  output logic        done,
  output logic        timeout,
  output logic [15:0] fom_120,
  output logic [15:0] fom_60,
  output logic [15:0] fom_40,
  output logic [6:0]  peak_low,
  output logic [6:0]  peak_high
);

  // ---------------------------------------------------------------- constants

  localparam int HALF         = 64;
  localparam int SPAN         = 8;
  localparam int PEAK_NUM     = 8;     // 1.6 as 8/5
  localparam int PEAK_DEN     = 5;
  localparam int MIN_DROP_NUM = 1;     // least drop across a half, of the samples
  localparam int MIN_DROP_DEN = 4;

  // Peaks count at codes 5 to 59 and 68 to 122.  The ends are four codes into
  // each half, and codes 4 and 123 also go, because they end the search.
  localparam logic [6:0] LOW_FIRST  = 7'd5;
  localparam logic [6:0] LOW_LAST   = 7'd59;
  localparam logic [6:0] HIGH_FIRST = 7'd68;
  localparam logic [6:0] HIGH_LAST  = 7'd122;

  localparam logic [6:0] MID_CODE   = 7'd64;
  localparam logic [1:0] LAST_PASS  = 2'd2;

  typedef enum logic [1:0] {IDLE, DWELL, STEP, FINISH} state_t;

  // ---------------------------------------------------------------- registers

  state_t             state;
  logic               mon_meta;
  logic               mon_sync;
  logic [1:0]         pass;
  logic               fine;
  logic [7:0]         wait_count;
  logic [15:0]        taken;
  logic [15:0]        count;
  logic [15:0]        history [8];
  logic [15:0]        first_count;
  logic signed [16:0] drop;
  logic signed [16:0] largest;
  logic [6:0]         best;
  logic signed [16:0] narrow;
  logic [6:0]         low_code;
  logic signed [16:0] low_narrow;
  logic               low_valid;
  logic [22:0]        best_fom;
  logic [1:0]         best_pass;

  // ---------------------------------------------------------------- monitor synchronizer

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mon_meta <= 1'b0;
      mon_sync <= 1'b0;
    end else begin
      mon_meta <= mon;
      mon_sync <= mon_meta;
    end
  end

  // ---------------------------------------------------------------- sample window

  logic [15:0] samples;
  logic        last_sample;

  assign samples     = fine ? samples_fine : samples_coarse;
  assign last_sample = wait_count == 8'd0 && {1'b0, taken} + 17'd1 >= {1'b0, samples};

  // ---------------------------------------------------------------- differences

  // The difference of code c-4 is formed as count[c+4] arrives, when the
  // register still holds count[c-4] and the counts c-2 to c+2 that the two-code
  // differences at c-1, c and c+1 need.  The peak is thus updated four codes
  // late, the lower half is closed at code 68 and the upper after code 127.
  function automatic logic signed [16:0] minus(input logic [15:0] a, input logic [15:0] b);
    return $signed({1'b0, a}) - $signed({1'b0, b});
  endfunction

  logic signed [16:0] difference;
  logic signed [16:0] narrow_left;
  logic signed [16:0] narrow_centre;
  logic signed [16:0] narrow_right;
  logic signed [16:0] narrow_here;
  logic               half_start;
  logic               take;

  always_comb begin
    difference    = minus(history[7], count);
    narrow_left   = minus(history[5], history[3]);
    narrow_centre = minus(history[4], history[2]);
    narrow_right  = minus(history[3], history[1]);
    narrow_here   = narrow_left;
    if (narrow_centre > narrow_here)
      narrow_here = narrow_centre;
    if (narrow_right > narrow_here)
      narrow_here = narrow_right;

    // strictly larger only, so the lowest code keeps a tie
    half_start = vref_code == 7'd8 || vref_code == 7'd68;
    take       = half_start || difference > largest;
  end

  // ---------------------------------------------------------------- peak validity

  logic               upper;
  logic signed [31:0] largest_extended;
  logic signed [31:0] drop_extended;
  logic               tall;
  logic               deep;
  logic               interior;
  logic               half_valid;

  assign largest_extended = {{15{largest[16]}}, largest};
  assign drop_extended    = {{15{drop[16]}}, drop};

  always_comb begin
    upper = state == FINISH;

    // largest >= 1.6 * drop * 8 / 63, and above 0
    tall = largest > 0 &&
           largest_extended * PEAK_DEN * (HALF - 1) >= drop_extended * PEAK_NUM * SPAN;
    deep = drop_extended * MIN_DROP_DEN >= $signed({16'b0, samples}) * MIN_DROP_NUM;
    if (upper)
      interior = best >= HIGH_FIRST && best <= HIGH_LAST;
    else
      interior = best >= LOW_FIRST && best <= LOW_LAST;
    half_valid = tall && deep && interior;
  end

  // ---------------------------------------------------------------- figure of merit

  logic        sweep_valid;
  logic [6:0]  separation;
  logic [15:0] narrow_count;
  logic [22:0] fom;
  logic [15:0] fom_register;
  logic [15:0] fom_bits;
  logic        better;
  logic [22:0] chosen_fom;
  logic [1:0]  chosen_pass;

  assign narrow_count = low_narrow[15:0];
  assign fom_bits     = fom[15:0];

  always_comb begin
    sweep_valid = low_valid && half_valid;
    separation  = best - low_code;
    fom         = '0;
    if (sweep_valid && low_narrow > 0)
      fom = separation * narrow_count;
    fom_register = fom > 23'd65535 ? 16'hFFFF : fom_bits;

    // strictly larger only, so the first termination keeps a tie
    better      = fom > best_fom;
    chosen_fom  = better ? fom : best_fom;
    chosen_pass = better ? pass : best_pass;
  end

  // ---------------------------------------------------------------- sequence

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      pass        <= '0;
      fine        <= 1'b0;
      wait_count  <= '0;
      taken       <= '0;
      count       <= '0;
      for (int i = 0; i < 8; i++)
        history[i] <= '0;
      first_count <= '0;
      drop        <= '0;
      largest     <= '0;
      best        <= '0;
      narrow      <= '0;
      low_code    <= '0;
      low_narrow  <= '0;
      low_valid   <= 1'b0;
      best_fom    <= '0;
      best_pass   <= '0;
      vref_code   <= MID_CODE;
      odt_sel     <= '0;
      busy        <= 1'b0;
      done        <= 1'b0;
      timeout     <= 1'b0;
      fom_120     <= '0;
      fom_60      <= '0;
      fom_40      <= '0;
      peak_low    <= '0;
      peak_high   <= '0;
    end else if (abort) begin
      state <= IDLE;
      busy  <= 1'b0;
    end else begin
      case (state)

        IDLE:
          if (start) begin
            state      <= DWELL;
            pass       <= '0;
            fine       <= 1'b0;
            best_fom   <= '0;
            best_pass  <= '0;
            vref_code  <= '0;
            odt_sel    <= '0;
            wait_count <= settle;
            taken      <= '0;
            count      <= '0;
            busy       <= 1'b1;
            done       <= 1'b0;
            timeout    <= 1'b0;
            fom_120    <= '0;
            fom_60     <= '0;
            fom_40     <= '0;
          end

        // settle, then count monitor ones
        DWELL: begin
          if (wait_count != 8'd0) begin
            wait_count <= wait_count - 8'd1;
          end else if (taken != samples) begin
            count <= count + {15'b0, mon_sync};
            taken <= taken + 16'd1;
          end
          if (last_sample)
            state <= STEP;
        end

        // one code of the sweep
        STEP: begin
          history[0] <= count;
          for (int i = 1; i < 8; i++)
            history[i] <= history[i - 1];

          if (vref_code == 7'd0 || vref_code == 7'(HALF))
            first_count <= count;
          if (vref_code == 7'(HALF - 1) || vref_code == 7'd127)
            drop <= minus(first_count, count);

          if (vref_code >= 7'd8 && take) begin
            largest <= difference;
            best    <= vref_code - 7'd4;
            narrow  <= narrow_here;
          end

          if (vref_code == 7'd68) begin
            low_code   <= best;
            low_narrow <= narrow;
            low_valid  <= half_valid;
          end

          if (vref_code == 7'd127) begin
            state <= FINISH;
          end else begin
            state      <= DWELL;
            vref_code  <= vref_code + 7'd1;
            wait_count <= settle;
            taken      <= '0;
            count      <= '0;
          end
        end

        // end of a sweep
        FINISH: begin
          peak_low   <= low_code;
          peak_high  <= best;
          vref_code  <= '0;
          wait_count <= settle;
          taken      <= '0;
          count      <= '0;

          if (!fine) begin
            best_fom  <= chosen_fom;
            best_pass <= chosen_pass;
            case (pass)
              2'd0:    fom_120 <= fom_register;
              2'd1:    fom_60  <= fom_register;
              default: fom_40  <= fom_register;
            endcase
          end

          if (!fine && pass != LAST_PASS) begin
            state   <= DWELL;
            pass    <= pass + 2'd1;
            odt_sel <= pass + 2'd1;
          end else if (!fine && chosen_fom != 23'd0) begin
            state   <= DWELL;
            fine    <= 1'b1;
            odt_sel <= chosen_pass;
          end else begin
            // mid-scale Vref when no termination or the fine sweep failed
            state     <= IDLE;
            busy      <= 1'b0;
            done      <= 1'b1;
            odt_sel   <= best_pass;
            timeout   <= !(fine && sweep_valid);
            vref_code <= fine && sweep_valid ?
                         7'(({1'b0, low_code} + {1'b0, best} + 8'd1) >> 1) : MID_CODE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
