// ---------------------------------------------------------------------------
// zq_cal.sv: ZQ pull-down search and termination trim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module zq_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic       trim_cmp,
  input  logic [7:0] dwell,
  output logic [4:0] pd_code,
  output logic       swap,
  output logic [3:0] odt_trim,
  output logic       busy,
  output logic       done,
  output logic       timeout
);

  localparam logic [8:0] SYNC_STAGES = 9'd2;
  localparam logic [4:0] PD_MID      = 5'd16;
  localparam logic [3:0] TRIM_MID    = 4'd8;

  typedef enum logic [1:0] {IDLE, STRAIGHT, SWAPPED, TRIM} state_t;

  state_t     state;
  logic [1:0] cmp_sync;
  logic [1:0] trim_sync;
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
    end else begin
      cmp_sync  <= {cmp_sync[0], cmp};
      trim_sync <= {trim_sync[0], trim_cmp};
    end
  end

  // ---------------------------------------------------------------- decision at this code

  logic       beat;
  logic [4:0] code_found;
  logic       changed_now;
  logic [4:0] code_middle;

  // swapped inputs invert the comparator, which cancels its offset
  assign beat = swap ? !cmp_sync[1] : cmp_sync[1];

  always_comb begin
    code_found  = found ? first_beat : (beat ? pd_code : 5'd31);
    changed_now = changed || (pd_code != 5'd0 && beat != first_decision);
    code_middle = 5'(({1'b0, straight_code} + {1'b0, code_found}) >> 1);
  end

  // ---------------------------------------------------------------- sequence

  // Each code waits dwell cycles and the synchronizer stages.  Both pull-down
  // searches cover all 32 codes, so a comparator that never changes is seen.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      wait_count     <= '0;
      found          <= 1'b0;
      first_beat     <= '0;
      first_decision <= 1'b0;
      changed        <= 1'b0;
      straight_code  <= '0;
      pd_code        <= PD_MID;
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

        // pull-down, straight then swapped
        STRAIGHT, SWAPPED:
          if (wait_count != 9'd0) begin
            wait_count <= wait_count - 9'd1;
          end else begin
            wait_count <= {1'b0, dwell} + SYNC_STAGES;
            if (pd_code == 5'd0)
              first_decision <= beat;
            if (beat && !found) begin
              found      <= 1'b1;
              first_beat <= pd_code;
            end
            changed <= changed_now;

            if (pd_code != 5'd31) begin
              pd_code <= pd_code + 5'd1;
            end else begin
              found   <= 1'b0;
              changed <= 1'b0;
              if (!changed_now)
                timeout <= 1'b1;
              if (state == STRAIGHT) begin
                state         <= SWAPPED;
                straight_code <= code_found;
                pd_code       <= '0;
                swap          <= 1'b1;
              end else begin
                state    <= TRIM;
                pd_code  <= code_middle;
                swap     <= 1'b0;
                odt_trim <= '0;
              end
            end
          end

        // termination trim at the calibrated pull-down
        TRIM:
          if (wait_count != 9'd0) begin
            wait_count <= wait_count - 9'd1;
          end else if (trim_sync[1] || odt_trim == 4'd15) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end else begin
            wait_count <= {1'b0, dwell} + SYNC_STAGES;
            odt_trim   <= odt_trim + 4'd1;
          end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
