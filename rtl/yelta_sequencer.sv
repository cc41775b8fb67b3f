// yelta_sequencer: the chopper's phase at CLK/64, held in phase 1 (PH = 0) while EN is low
`timescale 1ns/1ps

module yelta_sequencer (
    input  logic CLK,    // the converter's clock, 0.25 to 2 MHz
    input  logic EN,     // the decoded enable: low powers down and resets asynchronously
    output logic PH,     // the chopper phase for the switch drivers: 0 is phase 1, 1 is phase 2
    output logic PHASE   // the same phase for the output pin
);

  // The clock is gated by a plain AND with EN, behind the asynchronous reset. With EN low the gate
  // holds gclk low, so a running CLK toggles no flop's clock pin in power-down. The AND can cut an
  // edge short only where EN itself moves. EN falling resets every flop at that moment, so a
  // shortened pulse then moves no state. EN rising while CLK is high gives gclk a rising edge at
  // the release: only the synchroniser's first flop can change on it (the second takes the first's
  // 0, the counter is held by the synchronised reset), and an edge that coincides with the release
  // is what the synchroniser is there to absorb. Every edge the counter sees is a whole CLK edge.
  // The kit's latch clock gate (sg13g2_lgcp_1) would only trade the short pulse for its latch
  // sampling EN, an asynchronous input, at the same moments, which leaves the first counted edge as
  // uncertain as here; and the stock platform lists it among the cells not to use.
  logic gclk;
  assign gclk = CLK & EN;

  // EN low resets at once; its release reaches the counter through two flops on gclk, so the
  // counter leaves reset on a gclk edge and the release meets the counter's recovery time.
  logic sync1, sync2;
  always_ff @(posedge gclk or negedge EN) begin
    if (!EN) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // divide by 64: the top bit of a six-bit count toggles every 32 gclk cycles, so
  // f_chop = f_CLK/64; PH is that flop's output, with no decode after it (only the output
  // buffers the flow adds), so it cannot glitch at the switch drivers
  logic [5:0] count;
  always_ff @(posedge gclk or negedge sync2) begin
    if (!sync2) count <= 6'd0;
    else        count <= count + 6'd1;
  end

  assign PH    = count[5];
  assign PHASE = count[5];

endmodule
