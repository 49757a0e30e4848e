// ---------------------------------------------------------------------------
// deserializer.sv: one strobe edge of the 1:8 receive deserializer
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Three clocks.  The data edge (falling when FALLING is set) shifts the slicer
// bit into plain flops with no reset and no mux.  The other edge, the control
// edge, synchronizes run and steps a Johnson counter, all plain flops; the
// counter's feedback gate holds it at phase 0 while capture is stopped, which
// also clears the illegal cycle of a twisted ring and an unknown start.  Only
// the word clock's pointer carries a reset.  The word
// clock, the counter's last bit inverted, rises as the counter comes back to
// phase 0, eight control edges after it left, and writes the shift register
// into a FIFO entry half a strobe period after the last bit came in.
//
// Released on the second control edge that sees run, the counter's first word
// holds the eight bits taken from the next data edge on, so a strobe that
// lost or added edges while run was low comes back on the same bit.  A stop
// lets the counter run out its cycle with zeros, which writes one more, part
// word; the core side drains it with the rest.

module deserializer #(
  parameter logic FALLING = 1'b0
) (
  input  logic        sclk,
  input  logic        rst_n,              // of the pointer, synchronized to the control edge
  input  logic        run,
  input  logic        data,
  output logic        running,
  output logic [3:0]  pointer,
  output logic [31:0] entries
);

  logic       arming;
  logic [3:0] johnson;
  logic       clock_bit;
  logic [7:1] shift;
  logic [7:0] word;
  logic [7:0] held;
  logic       word_clock;

  // ---------------------------------------------------------------- data edge

  // Newest bit in at the top, so bit 0 is the first in time.  The FIFO
  // entries take a copy of the shift register, shifted from the same bits,
  // so that each flop of the shift register drives only the next and its
  // copy; the shift register itself needs no bit 0.  With the four entries on it too, the placed shift register drove
  // long wires, and the flow's repair put buffers into the shift path, which
  // then missed its period by up to 0.22 ns at ss_100C_1v60 (design notes,
  // 12).  The copy is kept from being merged with it.
  if (FALLING) begin : falling_data
    (* keep *)
    always_ff @(negedge sclk) begin
      shift <= {data, shift[7:2]};
      word  <= {data, shift[7:1]};
    end
  end else begin : rising_data
    (* keep *)
    always_ff @(posedge sclk) begin
      shift <= {data, shift[7:2]};
      word  <= {data, shift[7:1]};
    end
  end

  // ---------------------------------------------------------------- control edge

  if (FALLING) begin : rising_control
    (* keep *)
    always_ff @(posedge sclk) begin
      arming    <= run;
      running   <= arming;
      johnson   <= {johnson[2:0], !johnson[3] && running};
      clock_bit <= johnson[2];
    end
  end else begin : falling_control
    (* keep *)
    always_ff @(negedge sclk) begin
      arming    <= run;
      running   <= arming;
      johnson   <= {johnson[2:0], !johnson[3] && running};
      clock_bit <= johnson[2];
    end
  end

  // ---------------------------------------------------------------- word clock

  // A copy of the counter's last bit drives the clock, so that the counter's
  // feedback carries no clock load; both are kept from being merged.
  clock_inverter word_clock_driver (
    .a (clock_bit),
    .y (word_clock)
  );

  // entry of a Johnson code, its count modulo four
  function automatic logic [1:0] slot(input logic [3:0] code);
    return {code[1] ^ code[3], ^code};
  endfunction

  // Johnson code of words written; the core side reads it through a synchronizer
  always_ff @(posedge word_clock or negedge rst_n) begin
    if (!rst_n)
      pointer <= '0;
    else
      pointer <= {pointer[2:0], !pointer[3]};
  end

  // The copy of the half whose bits come on the rising edge is held a little
  // longer for its entries' hold check; the other half's entries held with
  // 0.25 ns to spare, and a delay there took their set-up below zero at
  // ss_100C_1v60 (design notes, 12).
  if (FALLING) begin : no_holds
    assign held = word;
  end else begin : holds
    for (genvar i = 0; i < 8; i++) begin : bits
      hold_delay delay (.a(word[i]), .y(held[i]));
    end
  end

  for (genvar i = 0; i < 4; i++) begin : slots
    always_ff @(posedge word_clock)
      if (slot(pointer) == 2'(i))
        entries[8 * i +: 8] <= held;
  end

endmodule
