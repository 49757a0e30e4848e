// ---------------------------------------------------------------------------
// slice_ctrl.sv: training sequence, idle, rate change and pad enables
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module slice_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        half_speed_request,
  input  logic        idle_request,
  input  logic        tx_enable,
  input  logic [15:0] idle_settle,
  input  logic [15:0] timeout,
  output logic        zq_start,
  input  logic        zq_busy,
  input  logic        zq_done,
  input  logic        zq_timeout,
  output logic        vref_start,
  output logic        vref_cancel,
  input  logic [7:0]  vref_busy,
  input  logic [7:0]  vref_done,
  input  logic [7:0]  vref_timeout,
  output logic        dqs_start,
  output logic        dqs_find_offset,
  output logic        dqs_cancel,
  input  logic [7:0]  dqs_busy,
  input  logic [7:0]  dqs_done,
  input  logic [7:0]  dqs_no_window,
  input  logic        restart_late,
  input  logic [7:0]  stopped,
  input  logic        words,
  output logic        training,
  output logic        run,
  output logic        tx_run,
  output logic        tick,
  output logic        check_clear,
  output logic        oe,
  output logic        analog_on,
  output logic        strobe_on,
  output logic        ring_on,
  output logic        train_pattern,
  output logic        zq_clk_en,
  output logic        half_speed,
  output logic        busy,
  output logic        done,
  output logic        data_valid,
  output logic        idle,
  output logic [2:0]  step,
  output logic        zq_failed,
  output logic        vref_failed,
  output logic        word_failed,
  output logic [7:0]  word_timeout
);

  localparam logic [2:0] LAUNCH_CYCLES = 3'd3;
  localparam logic [3:0] STOP_CYCLES   = 4'd15;
  localparam logic [3:0] FILL_WORDS    = 4'd6;

  typedef enum logic [3:0] {
    OFF, ZQ, VREF, STROBE, DQS, WORD, STOP, QUIET, SETTLE, ALIGN, LATE, HUNT, FILL, MISSION,
    FAILED
  } state_t;

  state_t      state;
  logic [2:0]  launch;
  logic [7:0]  elapsed;                  // core cycles of the time-out unit
  logic [15:0] remaining;                // time-out units left in the step
  logic        expired;
  logic        launched;
  logic [15:0] settle_count;
  logic [3:0]  stop_count;
  logic [3:0]  fill_count;
  logic        search_due;
  logic        late;

  assign launched = launch == LAUNCH_CYCLES;
  assign expired  = timeout != 16'd0 && remaining == 16'd0;
  assign late     = half_speed && !search_due && restart_late;

  // ---------------------------------------------------------------- outputs of the state

  always_comb begin
    busy          = state == ZQ || state == VREF || state == STROBE || state == DQS ||
                    state == WORD;
    done          = state == STOP || state == QUIET || state == SETTLE || state == ALIGN ||
                    state == LATE || state == HUNT || state == FILL || state == MISSION;
    idle          = state == QUIET;
    zq_clk_en     = state == ZQ;
    analog_on     = (busy && state != ZQ) || (done && state != QUIET);
    strobe_on     = analog_on && state != VREF;
    train_pattern = state == WORD || state == HUNT;
    oe            = tx_enable && state == MISSION;
    case (state)
      ZQ:           step = 3'd1;
      VREF:         step = 3'd2;
      STROBE, DQS:  step = 3'd3;
      WORD, HUNT:   step = 3'd4;
      QUIET:        step = 3'd6;
      OFF, FAILED:  step = 3'd0;
      default:      step = 3'd5;
    endcase
  end

  // ---------------------------------------------------------------- sequence

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= OFF;
      launch          <= '0;
      elapsed         <= '0;
      remaining       <= '0;
      settle_count    <= '0;
      stop_count      <= '0;
      fill_count      <= '0;
      search_due      <= 1'b0;
      zq_start        <= 1'b0;
      vref_start      <= 1'b0;
      vref_cancel     <= 1'b0;
      dqs_start       <= 1'b0;
      dqs_find_offset <= 1'b0;
      dqs_cancel      <= 1'b0;
      training        <= 1'b0;
      run             <= 1'b0;
      tx_run          <= 1'b0;
      tick            <= 1'b1;
      check_clear     <= 1'b0;
      half_speed      <= 1'b0;
      data_valid      <= 1'b0;
      zq_failed       <= 1'b0;
      vref_failed     <= 1'b0;
      word_failed     <= 1'b0;
      word_timeout    <= '0;
      ring_on         <= 1'b0;
    end else begin
      // The ring's slicer kicks the amplifier outputs that the data slicers
      // share, so it runs only while a histogram sweep counts.
      ring_on <= state == VREF && vref_busy != 8'd0;

      zq_start        <= 1'b0;
      vref_start      <= 1'b0;
      vref_cancel     <= 1'b0;
      dqs_start       <= 1'b0;
      dqs_find_offset <= 1'b0;
      dqs_cancel      <= 1'b0;
      check_clear     <= 1'b0;

      // A word moves on the edge that ends a tick cycle at half speed, and the
      // capture restarts on such an edge, or on the next one for as long as
      // the training word at half speed asks, so the first bit after a
      // restart keeps its place in a word.
      tick <= !tick;

      // steps are launched, then watched until no block is busy
      if (!launched)
        launch <= launch + 3'd1;
      // the time-out counts down in units of 256 cycles from each launch
      if (!expired) begin
        elapsed <= elapsed + 8'd1;
        if (elapsed == 8'hFF)
          remaining <= remaining - 16'd1;
      end

      if (start && !busy) begin
        state        <= ZQ;
        launch       <= '0;
        elapsed      <= '0;
        remaining    <= timeout;
        zq_start     <= 1'b1;
        training     <= 1'b0;
        run          <= 1'b0;
        tx_run       <= 1'b0;
        half_speed   <= 1'b0;
        search_due   <= 1'b0;
        data_valid   <= 1'b0;
        zq_failed    <= 1'b0;
        vref_failed  <= 1'b0;
        word_failed  <= 1'b0;
        word_timeout <= '0;
      end else begin
        case (state)

          ZQ:
            if (expired) begin
              state     <= FAILED;
              zq_failed <= 1'b1;
            end else if (launched && !zq_busy) begin
              if (zq_timeout || !zq_done) begin
                state     <= FAILED;
                zq_failed <= 1'b1;
              end else begin
                state      <= VREF;
                launch     <= '0;
                elapsed    <= '0;
                remaining  <= timeout;
                vref_start <= 1'b1;
              end
            end

          // every slice in parallel
          VREF:
            if (expired) begin
              state       <= FAILED;
              vref_cancel <= 1'b1;
              vref_failed <= 1'b1;
            end else if (launched && vref_busy == 8'd0) begin
              if (vref_timeout != 8'd0 || vref_done != 8'hFF) begin
                state       <= FAILED;
                vref_failed <= 1'b1;
              end else begin
                state        <= STROBE;
                settle_count <= idle_settle;
              end
            end

          // the strobe path is off through Vref and settles as after idle
          STROBE:
            if (settle_count != 16'd0) begin
              settle_count <= settle_count - 16'd1;
            end else begin
              state     <= DQS;
              launch    <= '0;
              elapsed   <= '0;
              remaining <= timeout;
              training  <= 1'b1;
              dqs_start <= 1'b1;
            end

          DQS:
            if (expired) begin
              state       <= FAILED;
              dqs_cancel  <= 1'b1;
              word_failed <= 1'b1;
            end else if (launched && dqs_busy == 8'd0) begin
              if (dqs_no_window != 8'd0) begin
                state <= FAILED;
              end else begin
                state           <= WORD;
                launch          <= '0;
                elapsed         <= '0;
                remaining       <= timeout;
                dqs_find_offset <= 1'b1;
              end
            end

          // the DRAM sends the training word in this step
          WORD:
            if (expired) begin
              state        <= FAILED;
              dqs_cancel   <= 1'b1;
              word_failed  <= 1'b1;
              word_timeout <= ~dqs_done;
            end else if (launched && dqs_busy == 8'd0) begin
              state      <= STOP;
              stop_count <= '0;
            end

          // all slices stop together, so every FIFO starts empty
          STOP: begin
            training   <= 1'b0;
            run        <= 1'b0;
            tx_run     <= 1'b0;
            data_valid <= 1'b0;
            if (stop_count != STOP_CYCLES) begin
              stop_count <= stop_count + 4'd1;
            end else if (stopped == 8'hFF) begin
              if (idle_request) begin
                state <= QUIET;
              end else begin
                state        <= SETTLE;
                settle_count <= half_speed != half_speed_request ? idle_settle : 16'd0;
                half_speed   <= half_speed_request;
                search_due   <= half_speed_request && !half_speed;
              end
            end
          end

          // codes held, analog off
          QUIET:
            if (!idle_request) begin
              state        <= SETTLE;
              settle_count <= idle_settle;
              half_speed   <= half_speed_request;
              search_due   <= search_due || (half_speed_request && !half_speed);
            end

          SETTLE:
            if (settle_count != 16'd0)
              settle_count <= settle_count - 16'd1;
            else
              state <= ALIGN;

          // the capture restarts on the edge that ends a tick cycle, or a cycle later
          ALIGN:
            if (!tick) begin
              if (late)
                state <= LATE;
              else if (search_due)
                state <= HUNT;
              else
                state <= FILL;
              run        <= !late;
              tx_run     <= 1'b1;
              fill_count <= '0;
              launch     <= '0;
              elapsed    <= '0;
              remaining  <= timeout;
            end

          LATE: begin
            state <= FILL;
            run   <= 1'b1;
          end

          // the DRAM sends the training word at the new rate
          HUNT:
            if (expired) begin
              state        <= FAILED;
              dqs_cancel   <= 1'b1;
              word_failed  <= 1'b1;
              word_timeout <= ~dqs_done;
            end else if (fill_count != FILL_WORDS) begin
              if (words)
                fill_count <= fill_count + 4'd1;
              if (words && fill_count == FILL_WORDS - 4'd1) begin
                dqs_find_offset <= 1'b1;
                launch          <= '0;
              end
            end else if (launched && dqs_busy == 8'd0) begin
              state      <= STOP;
              stop_count <= '0;
              search_due <= 1'b0;
            end

          FILL:
            if (fill_count == FILL_WORDS) begin
              state       <= MISSION;
              data_valid  <= 1'b1;
              check_clear <= 1'b1;
            end else if (words) begin
              fill_count <= fill_count + 4'd1;
            end

          MISSION:
            if (idle_request || half_speed != half_speed_request) begin
              state      <= STOP;
              stop_count <= '0;
              data_valid <= 1'b0;
            end

          default: ;
        endcase
      end
    end
  end

endmodule
