// ---------------------------------------------------------------------------
// zq_cal.sv: ZQ pull-down, termination trim and pull-up searches
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module zq_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic       trim_cmp,
  input  logic       pu_cmp,
  input  logic [7:0] dwell,
  output logic [4:0] pd_code,
  output logic [4:0] pu_code,
  output logic       swap,
  output logic [3:0] odt_trim,
  output logic       busy,
  output logic       done,
  output logic       timeout
);

  localparam logic [8:0] SYNC_STAGES = 9'd2;
  localparam logic [4:0] CODE_MID    = 5'd16;
  localparam logic [3:0] TRIM_MID    = 4'd8;

  typedef enum logic [2:0] {IDLE, STRAIGHT, SWAPPED, TRIM, UP_STRAIGHT, UP_SWAPPED} state_t;

  state_t     state;
  logic [1:0] cmp_sync;
  logic [1:0] trim_sync;
  logic [1:0] pu_sync;
  logic [8:0] wait_count;
  logic       found;
  logic [4:0] first_beat;
  logic       first_decision;
  logic       changed;
  logic [4:0] straight_code;

  // ---------------------------------------------------------------- comparator synchronizers

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_sync  <= '0;
      trim_sync <= '0;
      pu_sync   <= '0;
    end else begin
      cmp_sync  <= {cmp_sync[0], cmp};
      trim_sync <= {trim_sync[0], trim_cmp};
      pu_sync   <= {pu_sync[0], pu_cmp};
    end
  end

  // ---------------------------------------------------------------- decision at this code

  logic       pull_up;
  logic [4:0] code;
  logic       decision;
  logic       beat;
  logic [4:0] code_found;
  logic       changed_now;
  logic [4:0] code_middle;

  assign pull_up  = state == UP_STRAIGHT || state == UP_SWAPPED;
  assign code     = pull_up ? pu_code : pd_code;
  assign decision = pull_up ? pu_sync[1] : cmp_sync[1];

  // swapped inputs invert the comparator, which cancels its offset
  assign beat = swap ? !decision : decision;

  always_comb begin
    code_found  = found ? first_beat : (beat ? code : 5'd31);
    changed_now = changed || (code != 5'd0 && beat != first_decision);
    code_middle = 5'(({1'b0, straight_code} + {1'b0, code_found}) >> 1);
  end

  // ---------------------------------------------------------------- sequence

  // Each code waits dwell cycles and the synchronizer stages.  The pull-down
  // and pull-up searches cover all 32 codes, so a comparator that never
  // changes is seen.  The pull-up is searched against pull-down replicas, so
  // it comes after the pull-down code is set.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      wait_count     <= '0;
      found          <= 1'b0;
      first_beat     <= '0;
      first_decision <= 1'b0;
      changed        <= 1'b0;
      straight_code  <= '0;
      pd_code        <= CODE_MID;
      pu_code        <= CODE_MID;
      swap           <= 1'b0;
      odt_trim       <= TRIM_MID;
      busy           <= 1'b0;
      done           <= 1'b0;
      timeout        <= 1'b0;
    end else begin
      case (state)

        IDLE:
          if (start) begin
            state      <= STRAIGHT;
            wait_count <= {1'b0, dwell} + SYNC_STAGES;
            found      <= 1'b0;
            changed    <= 1'b0;
            pd_code    <= '0;
            swap       <= 1'b0;
            busy       <= 1'b1;
            done       <= 1'b0;
            timeout    <= 1'b0;
          end

        // pull-down or pull-up, straight then swapped
        STRAIGHT, SWAPPED, UP_STRAIGHT, UP_SWAPPED:
          if (wait_count != 9'd0) begin
            wait_count <= wait_count - 9'd1;
          end else begin
            wait_count <= {1'b0, dwell} + SYNC_STAGES;
            if (code == 5'd0)
              first_decision <= beat;
            if (beat && !found) begin
              found      <= 1'b1;
              first_beat <= code;
            end
            changed <= changed_now;

            if (code != 5'd31) begin
              if (pull_up)
                pu_code <= pu_code + 5'd1;
              else
                pd_code <= pd_code + 5'd1;
            end else begin
              found   <= 1'b0;
              changed <= 1'b0;
              if (!changed_now)
                timeout <= 1'b1;
              case (state)
                STRAIGHT: begin
                  state         <= SWAPPED;
                  straight_code <= code_found;
                  pd_code       <= '0;
                  swap          <= 1'b1;
                end
                SWAPPED: begin
                  state    <= TRIM;
                  pd_code  <= code_middle;
                  swap     <= 1'b0;
                  odt_trim <= '0;
                end
                UP_STRAIGHT: begin
                  state         <= UP_SWAPPED;
                  straight_code <= code_found;
                  pu_code       <= '0;
                  swap          <= 1'b1;
                end
                default: begin
                  state   <= IDLE;
                  pu_code <= code_middle;
                  swap    <= 1'b0;
                  busy    <= 1'b0;
                  done    <= 1'b1;
                end
              endcase
            end
          end

        // termination trim at the calibrated pull-down
        TRIM:
          if (wait_count != 9'd0) begin
            wait_count <= wait_count - 9'd1;
          end else begin
            wait_count <= {1'b0, dwell} + SYNC_STAGES;
            if (trim_sync[1] || odt_trim == 4'd15) begin
              state   <= UP_STRAIGHT;
              pu_code <= '0;
            end else begin
              odt_trim <= odt_trim + 4'd1;
            end
          end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
