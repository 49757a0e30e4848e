// ---------------------------------------------------------------------------
// dqs_train.sv: strobe delay sweep and whole-bit word offset
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module dqs_train (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        find_offset,
  input  logic        cancel,
  input  logic        half_speed,
  input  logic        word_delay,
  input  logic [15:0] window,
  input  logic [7:0]  settle,
  input  logic        stopped,
  input  logic        popped,
  input  logic [15:0] even_first_word,
  input  logic [15:0] odd_first_word,
  input  logic        even_first_locked,
  input  logic        odd_first_locked,
  input  logic [4:0]  even_first_errors,
  input  logic [4:0]  odd_first_errors,
  output logic        run,
  output logic        clear,
  output logic [7:0]  dqs_code,
  output logic [3:0]  offset,
  output logic        odd_first,
  output logic        busy,
  output logic        done,
  output logic        no_window
);

  // 16 distinct rotations, and neither wrong half order of any of them is a rotation
  localparam logic [15:0] TRAINING_WORD = 16'h1357;
  localparam logic [3:0]  MATCH_WORDS   = 4'd8;

  typedef enum logic [2:0] {IDLE, STOP, SETTLE, MEASURE, DECIDE, CENTRE, SEARCH} state_t;
  typedef enum logic [1:0] {SWEEP, BACK, FINAL} phase_t;

  state_t      state;
  phase_t      phase;
  logic        checked;
  logic [15:0] count;
  logic [15:0] last_word;
  logic        even_pass;
  logic        odd_pass;
  logic        pass;
  logic [7:0]  code;

  // passing runs
  logic        in_run;
  logic [7:0]  run_start;
  logic [8:0]  run_length;
  logic        had_run;
  logic [7:0]  previous_start;
  logic [7:0]  previous_end;
  logic [7:0]  best_start;
  logic [8:0]  best_length;
  logic [7:0]  best_end;
  logic [7:0]  period;
  logic        period_valid;
  logic        after_start;
  logic        after_end;
  logic        opening;
  logic        closing;
  logic [7:0]  close_start;
  logic [8:0]  close_length;
  logic [7:0]  close_end;
  logic        end_true;
  logic        start_gap;
  logic        end_gap;
  logic [7:0]  centre;

  // training word
  logic        even_match;
  logic        odd_match;
  logic [3:0]  even_shift;
  logic [3:0]  odd_shift;
  logic        match_order;
  logic [3:0]  match_shift;
  logic [3:0]  match_count;
  logic [3:0]  full_offset;

  // ---------------------------------------------------------------- training word match

  function automatic logic [15:0] rotate(input logic [3:0] amount);
    return 16'({TRAINING_WORD, TRAINING_WORD} >> amount);
  endfunction

  always_comb begin
    even_match = 1'b0;
    odd_match  = 1'b0;
    even_shift = '0;
    odd_shift  = '0;
    for (int s = 0; s < 16; s++) begin
      if (even_first_word == rotate(4'(s))) begin
        even_match = 1'b1;
        even_shift = 4'(s);
      end
      if (odd_first_word == rotate(4'(s))) begin
        odd_match  = 1'b1;
        odd_shift  = 4'(s);
      end
    end
  end

  // ---------------------------------------------------------------- half-speed offset

  // The offset is the bit of the DRAM word that leads the first word after a
  // restart.  That bit is decided on the fourth strobe edge after the core
  // edge of the restart, so it is set by time, not by the strobe delay, and
  // the delay shows only as k mod 2 (k the whole bits the strobe lands late),
  // which is offset[0] ^ odd_first.  At half speed the fourth edge comes four
  // full-speed bits later, two bits of the new rate, and the strobe lands
  // k >> 1 bits late, which takes the leading bit one bit earlier for odd k:
  //   half offset = 2 + ((offset + 16 * word_delay - (k mod 2)) >> 1), modulo 16.
  // The DRAM must begin half-speed words with the full-speed word that holds
  // the leading bit of the slices that wait no word, because the offset
  // counts from a half-speed word, and a slice that waits a word at full
  // speed leads a word later.  The half order is not known from full speed
  // and comes from the probe.
  function automatic logic [3:0] half_rule(input logic [3:0] full, input logic order,
                                           input logic later);
    return 4'd2 + 4'(({later, full} - {4'b0, full[0] ^ order}) >> 1);
  endfunction

  assign offset = half_speed ? half_rule(full_offset, odd_first, word_delay) : full_offset;

  // ---------------------------------------------------------------- passing runs

  // A run that starts at code 0 or ends at code 255 may be cut by the range,
  // so the period is taken between true starts, or else between true ends,
  // of the widest run and the run before it, or else the run after it.
  assign pass         = even_pass || odd_pass;
  assign opening      = pass && !in_run;
  assign closing      = (in_run && (!pass || code == 8'd255)) || (opening && code == 8'd255);
  assign close_start  = in_run ? run_start : code;
  assign close_length = (in_run ? run_length : 9'd0) + {8'b0, pass};
  assign close_end    = close_start + 8'(close_length - 9'd1);
  assign end_true     = !pass;
  assign start_gap    = had_run && previous_start != 8'd0;
  assign end_gap      = had_run && end_true;
  assign centre       = best_start + 8'((best_length - 9'd1) >> 1);

  // ---------------------------------------------------------------- sequence

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      phase           <= SWEEP;
      checked         <= 1'b0;
      count           <= '0;
      last_word       <= '0;
      even_pass       <= 1'b0;
      odd_pass        <= 1'b0;
      code            <= '0;
      in_run          <= 1'b0;
      run_start       <= '0;
      run_length      <= '0;
      had_run         <= 1'b0;
      previous_start  <= '0;
      previous_end    <= '0;
      best_start      <= '0;
      best_length     <= '0;
      best_end        <= '0;
      period          <= '0;
      period_valid    <= 1'b0;
      after_start     <= 1'b0;
      after_end       <= 1'b0;
      match_order     <= 1'b0;
      match_shift     <= '0;
      match_count     <= '0;
      full_offset     <= '0;
      run             <= 1'b0;
      clear           <= 1'b0;
      dqs_code        <= '0;
      odd_first       <= 1'b0;
      busy            <= 1'b0;
      done            <= 1'b0;
      no_window       <= 1'b0;
    end else begin
      // checker results follow the word by a cycle
      checked   <= popped;
      clear     <= 1'b0;
      last_word <= window == 16'd0 ? 16'd0 : window - 16'd1;

      if (cancel) begin
        state <= IDLE;
        busy  <= 1'b0;
        done  <= 1'b0;
      end else begin
        case (state)

          IDLE: begin
            if (start) begin
              state           <= STOP;
              phase           <= SWEEP;
              code            <= '0;
              dqs_code        <= '0;
              run             <= 1'b0;
              in_run          <= 1'b0;
              run_length      <= '0;
              had_run         <= 1'b0;
              best_length     <= '0;
              period_valid    <= 1'b0;
              after_start     <= 1'b0;
              after_end       <= 1'b0;
              busy            <= 1'b1;
              done            <= 1'b0;
              no_window       <= 1'b0;
            end else if (find_offset) begin
              state       <= SEARCH;
              match_count <= '0;
              busy        <= 1'b1;
              done        <= 1'b0;
            end
          end

          // restart the capture at this code
          STOP: begin
            run <= 1'b0;
            if (stopped && !run) begin
              run   <= 1'b1;
              clear <= 1'b1;
              count <= '0;
              if (phase == FINAL) begin
                state <= IDLE;
                busy  <= 1'b0;
                done  <= 1'b1;
              end else begin
                state <= SETTLE;
              end
            end
          end

          SETTLE: begin
            if (count == {8'b0, settle}) begin
              state     <= MEASURE;
              count     <= '0;
              even_pass <= 1'b1;
              odd_pass  <= 1'b1;
            end else if (checked) begin
              count <= count + 16'd1;
            end
          end

          // every word of the window locked and free of errors
          MEASURE: begin
            if (checked) begin
              if (!even_first_locked || even_first_errors != 5'd0)
                even_pass <= 1'b0;
              if (!odd_first_locked || odd_first_errors != 5'd0)
                odd_pass <= 1'b0;
              count <= count + 16'd1;
              if (count == last_word)
                state <= DECIDE;
            end
          end

          DECIDE: begin
            state <= STOP;
            case (phase)

              SWEEP: begin
                if (opening) begin
                  in_run     <= 1'b1;
                  run_start  <= code;
                  run_length <= 9'd1;
                end else if (pass) begin
                  run_length <= run_length + 9'd1;
                end
                if (!pass)
                  in_run <= 1'b0;

                // the run after the widest, when the widest gave no period
                if (opening) begin
                  after_start <= 1'b0;
                  if (after_start) begin
                    period       <= code - best_start;
                    period_valid <= 1'b1;
                    after_end    <= 1'b0;
                  end
                end

                if (closing) begin
                  had_run        <= 1'b1;
                  previous_start <= close_start;
                  previous_end   <= close_end;
                  if (close_length > best_length) begin
                    best_start   <= close_start;
                    best_length  <= close_length;
                    best_end     <= close_end;
                    period       <= start_gap ? close_start - previous_start : close_end - previous_end;
                    period_valid <= start_gap || end_gap;
                    after_start  <= !(start_gap || end_gap) && close_start != 8'd0;
                    after_end    <= !(start_gap || end_gap) && end_true;
                  end else begin
                    after_end <= 1'b0;
                    if (after_end && end_true) begin
                      period       <= close_end - best_end;
                      period_valid <= 1'b1;
                    end
                  end
                end

                if (code == 8'd255) begin
                  state <= CENTRE;
                end else begin
                  code     <= code + 8'd1;
                  dqs_code <= code + 8'd1;
                end
              end

              // back by a period while the code passes
              BACK: begin
                if (pass) begin
                  code <= dqs_code;
                  if (dqs_code >= period)
                    dqs_code <= dqs_code - period;
                  else
                    phase <= FINAL;
                end else begin
                  dqs_code <= code;
                  phase    <= FINAL;
                end
              end

              default: phase <= FINAL;
            endcase
          end

          // centre of the widest run, or no window
          CENTRE: begin
            state <= STOP;
            if (best_length == 9'd0) begin
              no_window <= 1'b1;
              code      <= '0;
              dqs_code  <= '0;
              phase     <= FINAL;
            end else begin
              code     <= centre;
              dqs_code <= centre;
              phase    <= FINAL;
              if (period_valid && centre >= period) begin
                dqs_code <= centre - period;
                phase    <= BACK;
              end
            end
          end

          // the same rotation of the training word in MATCH_WORDS words running
          SEARCH: begin
            if (popped) begin
              if (even_match != odd_match) begin
                match_order <= odd_match;
                match_shift <= odd_match ? odd_shift : even_shift;
                if (match_count != 4'd0 && match_order == odd_match &&
                    match_shift == (odd_match ? odd_shift : even_shift))
                  match_count <= match_count + 4'd1;
                else
                  match_count <= 4'd1;
              end else begin
                match_count <= '0;
              end
            end
            if (match_count == MATCH_WORDS) begin
              state       <= IDLE;
              busy        <= 1'b0;
              done        <= 1'b1;
              odd_first   <= match_order;
              full_offset <= match_shift + {3'b0, match_order};
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
