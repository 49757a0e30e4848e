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
  output logic        late_word,
  output logic        restart_late,
  output logic        odd_first,
  output logic        busy,
  output logic        done,
  output logic        no_window
);

  // 16 distinct rotations, and neither wrong half order of any of them is a rotation
  localparam logic [15:0] TRAINING_WORD = 16'h1357;
  localparam logic [3:0]  MATCH_WORDS   = 4'd8;
  localparam logic [1:0]  GAP_CODES     = 2'd2;   // failing codes closed inside a run
  localparam logic [8:0]  SHORT_CODES   = 9'd4;   // whole runs shorter than this are noise

  typedef enum logic [2:0] {IDLE, STOP, SETTLE, MEASURE, DECIDE, CENTRE, SEARCH} state_t;

  state_t      state;
  logic        last_stop;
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
  logic [7:0]  run_end;
  logic [1:0]  gap;
  logic        closing;
  logic [7:0]  close_start;
  logic [7:0]  close_end;
  logic [8:0]  close_length;
  logic [8:0]  span_to_code;
  logic [8:0]  span_to_end;
  logic        close_low;
  logic        close_high;
  logic        had_low;
  logic [7:0]  low_end;
  logic        had_whole;
  logic [7:0]  whole_start;
  logic [7:0]  whole_half;
  logic        had_run;
  logic [7:0]  best_start;
  logic [8:0]  best_length;
  logic [7:0]  best_centre;

  // training word
  logic        even_match;
  logic        odd_match;
  logic [3:0]  even_shift;
  logic [3:0]  odd_shift;
  logic        match_order;
  logic [3:0]  match_shift;
  logic [3:0]  match_count;
  logic [3:0]  found_start;
  logic [3:0]  full_offset;
  logic [4:0]  full_start;
  logic        full_late_bit;
  logic [4:0]  half_start;
  logic        half_later;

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

  assign found_start = match_shift + {3'b0, match_order};

  // ---------------------------------------------------------------- half-speed offset

  // A word's start is counted in bits back from the first bit captured after
  // a restart, 16 more in a slice that waits a word.  That first bit is
  // decided on the third strobe edge after the restart edge, so it is set by
  // time, and the strobe delay shows only as k mod 2 (k the whole bits the
  // strobe lands late), which is offset[0] ^ odd_first.  At half speed the
  // third edge comes two or three full-speed bits later and the strobe lands
  // k >> 1 bits late, so a word that keeps its latency plus three core
  // cycles starts at
  //   half start = 1 + ((full start + 1 - (k mod 2)) >> 1), from 1 to 17.
  // Which of the two core cycles a half-speed word begins on is set by the
  // DRAM's read latency at that rate, so it is measured.  The training word
  // at half speed shows the start modulo 16 after a restart on a word tick,
  // and a start 8 bits from the rule asks for the restart a core cycle later.
  assign full_start    = 5'({word_delay, 4'(full_offset - {3'b0, odd_first})}) + {4'b0, odd_first};
  assign full_late_bit = full_offset[0] ^ odd_first;
  assign half_start    = 5'((6'd1 + {1'b0, full_start} - {5'b0, full_late_bit}) >> 1) + 5'd1;
  assign half_later    = 4'(found_start - half_start[3:0] + 4'd4) >= 4'd8;

  assign offset    = half_speed ? half_start[3:0] : full_offset;
  assign late_word = half_speed && half_start[4];

  // ---------------------------------------------------------------- passing runs

  // A run closes after more than GAP_CODES failing codes, because codes at a
  // window edge flicker.  Whole runs shorter than SHORT_CODES are dropped.
  // The strobe sits at the phase of the centre of the first whole run: half
  // its width back from the true end of the run cut by code 0, or else its
  // own centre.  Both measure one window, so noise on a far edge and errors
  // of a period taken several times never reach the code.  When every run
  // is cut by an end of the range the centre of the widest is taken.  A run
  // that a failing code closes ends at run_end; one that a passing code
  // closes ends at that code.
  assign pass         = even_pass || odd_pass;
  assign closing      = (in_run && !pass && gap == GAP_CODES) || ((in_run || pass) && code == 8'd255);
  assign close_start  = in_run ? run_start : code;
  assign close_end    = pass ? code : run_end;
  assign close_length = !pass ? span_to_end : in_run ? span_to_code : 9'd1;
  assign close_low    = close_start == 8'd0;
  assign close_high   = close_end == 8'd255;
  assign best_centre  = best_start + 8'((best_length - 9'd1) >> 1);

  // ---------------------------------------------------------------- sequence

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      last_stop    <= 1'b0;
      checked      <= 1'b0;
      count        <= '0;
      last_word    <= '0;
      even_pass    <= 1'b0;
      odd_pass     <= 1'b0;
      code         <= '0;
      in_run       <= 1'b0;
      run_start    <= '0;
      span_to_code <= '0;
      span_to_end  <= '0;
      run_end      <= '0;
      gap          <= '0;
      had_low      <= 1'b0;
      low_end      <= '0;
      had_whole    <= 1'b0;
      whole_start  <= '0;
      whole_half   <= '0;
      had_run      <= 1'b0;
      best_start   <= '0;
      best_length  <= '0;
      match_order  <= 1'b0;
      match_shift  <= '0;
      match_count  <= '0;
      full_offset  <= '0;
      restart_late <= 1'b0;
      run          <= 1'b0;
      clear        <= 1'b0;
      dqs_code     <= '0;
      odd_first    <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      no_window    <= 1'b0;
    end else begin
      // checker results follow the word by a cycle
      checked   <= popped;
      clear     <= 1'b0;
      last_word <= window == 16'd0 ? 16'd0 : window - 16'd1;

      // lengths of the run up to this code and up to its end, ready for the
      // decision, since neither moves while a code is measured
      span_to_code <= 9'(code - run_start) + 9'd1;
      span_to_end  <= 9'(run_end - run_start) + 9'd1;

      if (cancel) begin
        state <= IDLE;
        busy  <= 1'b0;
        done  <= 1'b0;
      end else begin
        case (state)

          IDLE: begin
            if (start) begin
              state        <= STOP;
              last_stop    <= 1'b0;
              code         <= '0;
              dqs_code     <= '0;
              run          <= 1'b0;
              in_run       <= 1'b0;
              gap          <= '0;
              had_low      <= 1'b0;
              had_whole    <= 1'b0;
              had_run      <= 1'b0;
              best_length  <= '0;
              restart_late <= 1'b0;
              busy         <= 1'b1;
              done         <= 1'b0;
              no_window    <= 1'b0;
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
              if (last_stop) begin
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

            if (pass) begin
              if (!in_run)
                run_start <= code;
              in_run  <= 1'b1;
              run_end <= code;
              gap     <= '0;
            end else if (in_run) begin
              gap <= gap + 2'd1;
            end

            if (closing) begin
              in_run <= 1'b0;
              if (close_low || close_high || close_length >= SHORT_CODES) begin
                had_run <= 1'b1;
                if (close_length > best_length) begin
                  best_start  <= close_start;
                  best_length <= close_length;
                end
                if (close_low && !close_high) begin
                  had_low <= 1'b1;
                  low_end <= close_end;
                end
                if (!close_low && !close_high && !had_whole) begin
                  had_whole   <= 1'b1;
                  whole_start <= close_start;
                  whole_half  <= 8'((close_length - 9'd1) >> 1);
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

          // phase of the first whole run, or no window
          CENTRE: begin
            state     <= STOP;
            last_stop <= 1'b1;
            no_window <= !had_run;
            if (!had_run)
              dqs_code <= '0;
            else if (!had_whole)
              dqs_code <= best_centre;
            else if (had_low && low_end >= whole_half)
              dqs_code <= low_end - whole_half;
            else
              dqs_code <= whole_start + whole_half;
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
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
              if (half_speed) begin
                restart_late <= half_later;
              end else begin
                odd_first   <= match_order;
                full_offset <= found_start;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
