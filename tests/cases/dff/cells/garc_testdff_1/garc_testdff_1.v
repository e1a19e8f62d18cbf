// ============================================================================
// garc_testdff_1.v : test D flip-flop with an active-low clear
// ============================================================================

`timescale 1ns / 1ps

module garc_testdff_1 (CK, D, RST_N, Q);
  input  CK;
  input  D;
  input  RST_N;
  output Q;
  reg    IQ;

  always @(posedge CK or negedge RST_N)
    if (!RST_N)
      IQ <= 1'b0;
    else
      IQ <= D;

  assign Q = IQ;
endmodule
