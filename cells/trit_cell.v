// Behavioural model of trit_cell, the tristable storage loop with its pass devices onto one bitline.
// Every pin carries a trit as a 2-bit signed value, -1 as 2'b11, 0 as 2'b00 and +1 as 2'b01, and 2'b10 is
// illegal. A read drives the bitline down for -1 and up for +1, and for 0 leaves it undriven (z), so that
// it keeps the level its precharge or its own charge holds, as the silicon does. The supplies are trits
// too, VDD +1, MID 0 and VSS -1, and the stored trit is lost while any of them is off its level.

`timescale 1ns / 1ps

module trit_cell (BL, SEL, SELB, VDD, MID, VSS);
  inout wire signed [1:0] BL;
  input wire signed [1:0] SEL;
  input wire signed [1:0] SELB;
  input wire signed [1:0] VDD;
  input wire signed [1:0] MID;
  input wire signed [1:0] VSS;

  localparam signed [1:0] NEG = 2'b11;
  localparam signed [1:0] ZERO = 2'b00;
  localparam signed [1:0] POS = 2'b01;

  // select levels and supplies
  wire idle = SEL === NEG && SELB === POS;
  wire read = SEL === ZERO && SELB === ZERO;
  wire write = SEL === POS && SELB === NEG;
  wire powered = VDD === POS && MID === ZERO && VSS === NEG;
  wire legal_bitline = BL === NEG || BL === ZERO || BL === POS;

  // the storage node
  reg signed [1:0] X;
  reg signed [1:0] driven;

  // Any other select pair turns one pass device on alone or leaves a gate unknown, and a supply off its
  // level can lose the state, so either leaves the trit unknown until the next legal write. So whatever
  // drives this model must move SEL and SELB in one step: skewed edges pass through such a pair.
  always @* begin
    if (!powered || !(idle || read || write))
      X = 2'bxx;
    else if (write)
      X = legal_bitline ? BL : 2'bxx;
  end

  // bitline
  always @* begin
    if (idle || write)
      driven = 2'bzz;
    else if (read)
      driven = X === ZERO ? 2'bzz : X;
    else
      driven = 2'bxx;
  end

  assign BL = driven;
endmodule
