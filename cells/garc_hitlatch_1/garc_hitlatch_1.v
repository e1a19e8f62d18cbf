// ============================================================================
// garc_hitlatch_1.v : hit latch, CK = HIT & SHUT latched while HIT is low
// ============================================================================

`timescale 1ns / 1ps

module garc_hitlatch_1 (HIT, SHUT, CK);
  input  HIT;
  input  SHUT;
  output CK;
  reg    IQ;

  always @(HIT or SHUT)
    if (!HIT)
      IQ <= SHUT;

  assign CK = HIT & IQ;
endmodule
