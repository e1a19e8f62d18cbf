// ============================================================================
// garc_csprop_1.v : carry-strength propagate slice
// ============================================================================

`timescale 1ns / 1ps

module garc_csprop_1 (SI, Q, C, SO, T);
  input  SI;
  input  Q;
  input  C;
  output SO;
  output T;

  assign SO = SI & Q;
  assign T  = C & SI;
endmodule
