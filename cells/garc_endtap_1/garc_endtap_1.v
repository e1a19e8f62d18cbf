// ============================================================================
// garc_endtap_1.v : row end with tie-high and tie-low outputs
// ============================================================================

`timescale 1ns / 1ps

module garc_endtap_1 (H, L);
  output H;
  output L;

  assign H = 1'b1;
  assign L = 1'b0;
endmodule
