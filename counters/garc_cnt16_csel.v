// ============================================================================
// garc_cnt16_csel.v : behavioural model of the 16-bit hit counter
// ============================================================================

module garc_cnt16_csel (CK, RST_N, Q);
  // Power-up count. The sign-off logic runs preset the row to this value; a
  // real row powers up at any count and is cleared by RST_N.
  parameter [15:0] INIT = 16'hFFFB;

  input         CK;
  input         RST_N;
  output [15:0] Q;

  reg    [15:0] count;

  initial count = INIT;
  assign  Q = count;

  always @(posedge CK or negedge RST_N)
    if (!RST_N)
      count <= 16'd0;
    else
      count <= count + 16'd1;
endmodule
