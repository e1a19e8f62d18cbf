// ============================================================================
// garc_csmux_1.v : carry-select mux, CO = CI ? P : G
// ============================================================================

`timescale 1ns / 1ps

module garc_csmux_1 (CI, P, G, CO);
  input  CI;
  input  P;
  input  G;
  output CO;

  assign CO = CI ? P : G;
endmodule
