// ---------------------------------------------------------------------------
// deserializer.sv: one strobe edge of the 1:8 receive deserializer
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Every flop takes at most one gate from another flop, so the memory write
// enables and the first pointer bit are prepared a cycle ahead.  The word
// slot is held at the first bit while run is low, and the pointer is never
// cleared by run, so the core side sees only whole words.

module deserializer #(
  parameter logic FALLING = 1'b0
) (
  input  logic        sclk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        data,
  output logic        running,
  output logic [3:0]  pointer,
  output logic [31:0] entries
);

  localparam int WIDTH = 64;

  // arming, running, slot, shift, store, enable, select, pointer, lead, entries
  localparam logic [WIDTH-1:0] RESET_STATE = {
    1'b0, 1'b0, 8'b0000_0001, 8'b0, 1'b0, 4'b0, 4'b0001, 4'b0, 1'b1, 32'b0
  };

  logic [WIDTH-1:0] state;
  logic [WIDTH-1:0] state_next;

  logic        arming,       arming_next;
  logic        running_next;
  logic [7:0]  slot,         slot_next;
  logic [7:0]  shift,        shift_next;
  logic        store,        store_next;
  logic [3:0]  enable,       enable_next;
  logic [3:0]  select,       select_next;
  logic [3:0]  pointer_next;
  logic        lead,         lead_next;
  logic [31:0] entries_next;

  assign {arming, running, slot, shift, store, enable, select, pointer, lead, entries} = state;
  assign state_next = {arming_next, running_next, slot_next, shift_next, store_next,
                       enable_next, select_next, pointer_next, lead_next, entries_next};

  // ---------------------------------------------------------------- next state

  // run synchronizer
  assign arming_next  = run;
  assign running_next = arming;

  // word slot, held at the first bit while stopped
  assign slot_next = {slot[6:0] & {7{running}}, slot[7] | !running};

  // newest bit in at the top, so bit 0 is the first in time
  assign shift_next = {data, shift[7:1]};

  // memory write one edge after the eighth bit
  assign store_next  = slot[7];
  assign enable_next = select & {4{slot[7]}};
  assign select_next = store ? {select[2:0], select[3]} : select;

  for (genvar i = 0; i < 4; i++) begin : entry
    assign entries_next[8 * i +: 8] = enable[i] ? shift : entries[8 * i +: 8];
  end

  // Johnson code of words written, lead holds its next first bit
  assign lead_next    = !pointer[3];
  assign pointer_next = store ? {pointer[2:0], lead} : pointer;

  // ---------------------------------------------------------------- registers

  if (FALLING) begin : falling
    always_ff @(negedge sclk or negedge rst_n) begin
      if (!rst_n)
        state <= RESET_STATE;
      else
        state <= state_next;
    end
  end else begin : rising
    always_ff @(posedge sclk or negedge rst_n) begin
      if (!rst_n)
        state <= RESET_STATE;
      else
        state <= state_next;
    end
  end

endmodule
