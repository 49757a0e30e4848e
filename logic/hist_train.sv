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

  // The tall rule takes largest times PEAK_DEN * (HALF - 1) against the drop
  // times PEAK_NUM * SPAN, a power of two.
  localparam logic [8:0] TALL_FACTOR = 9'(PEAK_DEN * (HALF - 1));
  localparam int         DROP_SHIFT  = $clog2(PEAK_NUM * SPAN);

  // peak code c - 4 of the code c in evaluation
  localparam logic [6:0] LOW_START  = 7'd4;
  localparam logic [6:0] HIGH_START = 7'd64;
  localparam logic [6:0] LOW_OPEN   = 7'd2;    // codes 6 and 70 take the first counts
  localparam logic [6:0] HIGH_OPEN  = 7'd66;
  localparam logic [6:0] LOW_DROP   = 7'd59;
  localparam logic [6:0] LOW_END    = 7'd63;
  localparam logic [6:0] HIGH_END   = 7'd123;

  typedef enum logic [1:0] {IDLE, DWELL, STEP, FINISH} state_t;

  // evaluation stages of a code, of a half and of a sweep
  localparam logic [4:0] READY       = 5'd0;
  localparam logic [4:0] EIGHT       = 5'd2;
  localparam logic [4:0] PEAK        = 5'd3;
  localparam logic [4:0] LEFT        = 5'd4;
  localparam logic [4:0] SCALE       = 5'd5;
  localparam logic [4:0] CENTRE      = 5'd6;
  localparam logic [4:0] CENTRE_TEST = 5'd7;
  localparam logic [4:0] RIGHT       = 5'd8;
  localparam logic [4:0] RIGHT_TEST  = 5'd9;
  localparam logic [4:0] TURNED      = 5'd10;    // history back in place
  localparam logic [4:0] TALL        = 5'd11;    // held for the tall product
  localparam logic [4:0] JUDGE       = 5'd12;
  localparam logic [4:0] PRODUCT     = 5'd13;    // held for the FoM product
  localparam logic [4:0] RANK        = 5'd14;    // best FoM - FoM, low 16 bits
  localparam logic [4:0] RANK_HIGH   = 5'd16;    // and the rest
  localparam logic [4:0] RANKED      = 5'd18;

  localparam logic [3:0] LAST_BIT = 4'd8;    // of the nine multiplier bits

  // ---------------------------------------------------------------- registers

  state_t             state;
  logic               holding;
  logic [4:0]         stage;
  logic [3:0]         multiplier_bit;
  logic [1:0]         phase;
  logic               advance;
  logic               taking;
  logic               multiplying;
  logic               summing;
  logic               move;
  logic               peak_check;
  logic               closing;
  logic               mon_meta;
  logic               mon_sync;
  logic [1:0]         pass;
  logic               fine;
  logic               sampling;
  logic               window;
  logic               any_samples;
  logic               one_left;
  logic [7:0]         settle_count;
  logic [15:0]        remaining;
  logic [15:0]        count;
  logic [1:0]         best_pass;
  logic [22:0]        best_fom;

  // written before use in every sweep, so without reset
  logic [15:0]        history [8];
  logic [15:0]        minuend;
  logic [15:0]        subtrahend;
  logic               adding;
  logic [8:0]         low_difference;
  logic signed [16:0] partial;
  logic [24:0]        product;
  logic [6:0]         candidate;
  logic               new_peak;
  logic               wider;
  logic               better;
  logic               any_fom;
  logic signed [16:0] drop;
  logic signed [16:0] largest;
  logic [6:0]         best;
  logic signed [16:0] low_narrow;
  logic [6:0]         low_code;
  logic               low_valid;
  logic               high_valid;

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

  // The settling count runs first.  The first sample is taken in the cycle
  // that finds it at zero, and remaining holds the samples still to come.
  // window marks the cycles that count and one_left the last sample, a cycle
  // ahead, and advance opens the next code, all flops to keep the counters
  // short.  IDLE loads the first code in every cycle, so that start reaches
  // no counter.
  logic        opening;
  logic        entering_fine;
  logic [15:0] next_samples;
  logic [15:0] samples;
  logic        first_sample;
  logic        last_sample;

  always_comb begin
    entering_fine = closing && !fine && pass == LAST_PASS && any_fom;
    opening       = advance || closing || state == IDLE;
    next_samples  = state != IDLE && (fine || entering_fine) ? samples_fine : samples_coarse;
    samples       = fine ? samples_fine : samples_coarse;
    first_sample  = !sampling && settle_count == 8'd0;
    last_sample   = (sampling || first_sample) && one_left;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampling     <= 1'b0;
      window       <= 1'b0;
      any_samples  <= 1'b0;
      one_left     <= 1'b0;
      settle_count <= '0;
      remaining    <= '0;
      count        <= '0;
    end else if (abort) begin
      window <= 1'b0;
    end else if (opening) begin
      sampling     <= 1'b0;
      window       <= settle == 8'd0 && next_samples != 16'd0;
      any_samples  <= next_samples != 16'd0;
      one_left     <= next_samples[15:1] == 15'd0;
      settle_count <= settle;
      remaining    <= next_samples;
      count        <= '0;
    end else if (state == DWELL && !holding) begin
      if (first_sample)
        sampling <= 1'b1;
      if (!sampling && !first_sample)
        settle_count <= settle_count - 8'd1;
      if (sampling || first_sample) begin
        remaining <= remaining - 16'd1;
        one_left  <= remaining[15:2] == 14'd0 && remaining[1:0] != 2'd3;
      end
      window <= !last_sample &&
                (sampling || first_sample || (settle_count == 8'd1 && any_samples));
      if (window)
        count <= count + {15'b0, mon_sync};
    end else begin
      window <= 1'b0;
    end
  end

  // ---------------------------------------------------------------- evaluation control

  // A code is evaluated while the next one settles and counts.  Its stages
  // end at TURNED, or at JUDGE after codes 67 and 127, which close a half.
  // The next code is held at its last sample while they run, which a dwell
  // (settle plus samples) of 10 cycles, and of 38 after code 67, never is.
  logic half_end;
  logic upper;
  logic searching;
  logic lower;
  logic half_start;
  logic opens_half;
  logic drop_end;
  logic ready_next;
  logic go;
  logic multiplied;

  always_comb begin
    half_end    = candidate == LOW_END || candidate == HIGH_END;
    upper       = candidate == HIGH_END;
    searching   = candidate >= LOW_START && candidate <= HIGH_END;
    lower       = candidate < HIGH_START;
    half_start  = candidate == LOW_START || candidate == HIGH_START;
    opens_half  = candidate == LOW_OPEN || candidate == HIGH_OPEN;
    drop_end    = candidate == LOW_DROP || candidate == HIGH_END;
    ready_next  = stage == READY || (stage == TURNED && !half_end) ||
                  (stage == JUDGE && !upper) || stage == RANKED;
    go          = !abort && ready_next && state == DWELL && (last_sample || holding);
    multiplied  = multiplier_bit == LAST_BIT && phase == 2'd2;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage          <= READY;
      multiplier_bit <= '0;
      phase          <= '0;
      advance        <= 1'b0;
      taking         <= 1'b0;
      multiplying    <= 1'b0;
      summing        <= 1'b0;
      move           <= 1'b0;
      peak_check     <= 1'b0;
      closing        <= 1'b0;
    end else if (abort) begin
      stage          <= READY;
      multiplier_bit <= '0;
      phase          <= '0;
      advance        <= 1'b0;
      taking         <= 1'b0;
      multiplying    <= 1'b0;
      summing        <= 1'b0;
      move           <= 1'b0;
      peak_check     <= 1'b0;
      closing        <= 1'b0;
    // held while no code is in evaluation
    end else if (stage != READY || go || advance || closing) begin
      case (stage)
        READY:   if (state == STEP) stage <= stage + 5'd1;
        TURNED:  stage <= half_end ? TALL : READY;
        JUDGE:   stage <= upper ? PRODUCT : READY;
        TALL:    if (multiplied) stage <= JUDGE;
        PRODUCT: if (multiplied) stage <= RANK;
        RANKED:  stage <= READY;
        default: stage <= stage + 5'd1;
      endcase

      // a multiplier bit in three cycles: operands, low half, high half
      if (multiplying && !multiplied) begin
        phase          <= phase == 2'd2 ? 2'd0 : phase + 2'd1;
        multiplier_bit <= phase == 2'd2 ? multiplier_bit + 4'd1 : multiplier_bit;
      end else begin
        phase          <= '0;
        multiplier_bit <= '0;
      end

      // Wide enables and selects are flops of their own, set a cycle ahead.
      // The history turns in stage 1, in PEAK and from SCALE to TURNED.
      advance     <= go;
      multiplying <= (stage == TURNED && half_end) || (stage == JUDGE && upper) ||
                     ((stage == TALL || stage == PRODUCT) && !multiplied);
      summing     <= multiplying && phase == 2'd1;
      taking      <= go || (stage < RIGHT && stage[0]) || stage == RANK + 5'd1 ||
                     (stage == TURNED && half_end) || (stage == JUDGE && upper) ||
                     (stage == PRODUCT && multiplied) ||
                     (multiplying && phase == 2'd2 && !multiplied);
      move        <= go || advance || stage == EIGHT || (stage >= LEFT && stage < TURNED);
      peak_check  <= stage == EIGHT;
      closing     <= state == FINISH && stage == RANKED;
    end
  end

  // ---------------------------------------------------------------- history and subtractor

  // The history holds counts c - 7 to c once code c is in.  Taps 7 and 5 give
  // the two-code differences at c - 5, c - 4 and c - 3 as operands in EIGHT,
  // LEFT and CENTRE, tap 7 count[c - 6] in EIGHT and tap 5 count[c] in RIGHT.
  //
  // One subtractor serves every stage, with registered operands, the low
  // byte in the next cycle and the rest in the one after, because a 17-bit
  // borrow chain misses the clock at the slow corner.  It adds for the
  // shift-and-add products, as a + b = a - ~b - 1.
  logic               first_bit;
  logic [15:0]        multiplicand;
  logic [8:0]         high_difference;
  logic signed [16:0] difference;

  assign first_bit       = multiplier_bit == 4'd0;
  assign multiplicand    = stage == PRODUCT ? low_narrow[15:0] : largest[15:0];
  assign high_difference = {1'b0, minuend[15:8]} - {1'b0, subtrahend[15:8]} -
                           {8'b0, low_difference[8]};
  assign difference      = {high_difference, low_difference[7:0]};

  always_ff @(posedge clk) begin
    if (move) begin
      history[0] <= state == STEP ? count : history[7];
      for (int i = 1; i < 8; i++)
        history[i] <= history[i - 1];
    end

    if (taking) begin
      adding <= multiplying || (stage == RANK_HIGH && difference[16]);
      if (multiplying) begin
        minuend    <= first_bit ? 16'd0 : product[24:9];
        subtrahend <= ~(product[0] ? multiplicand : 16'd0);
      end else if (stage == RANK) begin
        minuend    <= best_fom[15:0];
        subtrahend <= product[15:0];
      end else if (stage == RANK_HIGH) begin
        minuend    <= {9'b0, best_fom[22:16]};
        subtrahend <= {9'b0, product[22:16]};
      end else begin
        minuend    <= stage == RIGHT ? drop[15:0] : history[7];
        subtrahend <= state == STEP ? count : stage == EIGHT && opens_half ? 16'd0 : history[5];
      end
    end
    low_difference <= {1'b0, minuend[7:0]} - {1'b0, subtrahend[7:0]} - {8'b0, adding};
  end

  // ---------------------------------------------------------------- comparator

  // strictly larger only, so the lowest code keeps a tie
  logic signed [16:0] threshold;
  logic               above;

  assign threshold = peak_check ? largest : low_narrow;
  assign above     = partial > threshold;

  // ---------------------------------------------------------------- peak validity

  // largest * 315 >= drop * 64 is product / 64 >= drop, and largest above 0
  logic [18:0] scaled_product;
  logic        tall;
  logic        deep;
  logic        interior;
  logic        half_valid;

  assign scaled_product = product[24:DROP_SHIFT];

  always_comb begin
    tall = largest > 0 && (drop < 0 || scaled_product >= 19'(drop));
    deep = drop >= 0 && 18'(drop) * 18'(MIN_DROP_DEN) >= 18'(samples) * 18'(MIN_DROP_NUM);
    if (upper)
      interior = best >= HIGH_FIRST && best <= HIGH_LAST;
    else
      interior = best >= LOW_FIRST && best <= LOW_LAST;
    half_valid = tall && deep && interior;
  end

  // ---------------------------------------------------------------- figure of merit

  logic        sweep_valid;
  logic [6:0]  separation;
  logic [22:0] fom;
  logic [15:0] fom_register;
  logic [1:0]  chosen_pass;

  assign fom          = product[22:0];
  assign sweep_valid  = low_valid && high_valid;
  assign separation   = best - low_code;
  assign fom_register = product[22:16] != 7'd0 ? 16'hFFFF : product[15:0];
  assign chosen_pass  = better ? pass : best_pass;

  // ---------------------------------------------------------------- evaluation

  always_ff @(posedge clk) begin
    if (state == STEP)
      candidate <= vref_code - 7'd4;

    case (stage)

      // largest eight-code difference of the half
      EIGHT:
        partial <= difference;

      PEAK:
        new_peak <= searching && (half_start || above);

      // two-code differences at the peak code and both neighbours, and the
      // first count of a half
      LEFT: begin
        if (new_peak) begin
          largest <= partial;
          best    <= candidate;
        end
        partial <= difference;
        if (opens_half)
          drop <= difference;
      end

      SCALE: begin
        if (new_peak && lower)
          low_narrow <= partial;
        product[8:0] <= TALL_FACTOR;
      end

      CENTRE:
        partial <= difference;

      CENTRE_TEST:
        wider <= above;

      RIGHT: begin
        if (wider && new_peak && lower)
          low_narrow <= partial;
        partial <= difference;
      end

      RIGHT_TEST:
        wider <= above;

      // and the drop across the half at its last code
      TURNED: begin
        if (wider && new_peak && lower)
          low_narrow <= partial;
        if (drop_end)
          drop <= difference;
      end

      // validity of the half
      JUDGE:
        if (upper) begin
          high_valid   <= half_valid;
          product[8:0] <= '0;
          if (low_valid && half_valid && low_narrow > 0)
            product[6:0] <= separation;
        end else begin
          low_code  <= best;
          low_valid <= half_valid;
        end

      // the sum of a multiplier bit in, shifted by one
      TALL, PRODUCT:
        if (summing)
          product <= {!difference[16], difference[15:0], product[8:1]};

      // FoM against the best in two words; strictly larger only, so the
      // first termination keeps a tie
      RANKED: begin
        better  <= difference[16];
        any_fom <= difference[16] || best_fom != 23'd0;
      end

      default: ;
    endcase
  end

  // ---------------------------------------------------------------- sequence

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      holding   <= 1'b0;
      pass      <= '0;
      fine      <= 1'b0;
      best_fom  <= '0;
      best_pass <= '0;
      vref_code <= MID_CODE;
      odt_sel   <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      timeout   <= 1'b0;
      fom_120   <= '0;
      fom_60    <= '0;
      fom_40    <= '0;
      peak_low  <= '0;
      peak_high <= '0;
    end else if (abort) begin
      state   <= IDLE;
      holding <= 1'b0;
      busy    <= 1'b0;

    // end of a sweep, once its FoM is ranked
    end else if (closing) begin
      peak_low  <= low_code;
      peak_high <= best;
      vref_code <= '0;

      if (!fine) begin
        best_pass <= chosen_pass;
        if (better)
          best_fom <= fom;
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
      end else if (entering_fine) begin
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

    end else begin
      case (state)

        IDLE:
          if (start) begin
            state     <= DWELL;
            pass      <= '0;
            fine      <= 1'b0;
            best_fom  <= '0;
            best_pass <= '0;
            vref_code <= '0;
            odt_sel   <= '0;
            busy      <= 1'b1;
            done      <= 1'b0;
            timeout   <= 1'b0;
            fom_120   <= '0;
            fom_60    <= '0;
            fom_40    <= '0;
          end

        // settle, count monitor ones, then hold while the previous code is
        // in evaluation
        DWELL:
          if (go) begin
            state   <= STEP;
            holding <= 1'b0;
          end else if (last_sample) begin
            holding <= 1'b1;
          end

        // one code of the sweep
        STEP:
          if (vref_code == 7'd127) begin
            state <= FINISH;
          end else begin
            state     <= DWELL;
            vref_code <= vref_code + 7'd1;
          end

        // the last code's evaluation, to closing
        default: ;
      endcase
    end
  end

endmodule
