// ============================================================================
// garc_testicg_1.v : test clock gate, CK = HIT & latched SHUT
// ============================================================================

`timescale 1ns / 1ps

module garc_testicg_1 (HIT, SHUT, CK);
  input  HIT;
  input  SHUT;
  output CK;
  reg    IQ;

  always @(HIT or SHUT)
    if (!HIT)
      IQ <= SHUT;

  assign CK = HIT & IQ;
endmodule
