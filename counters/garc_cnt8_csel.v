// ============================================================================
// garc_cnt8_csel.v : behavioural model of the 8-bit hit counter
// ============================================================================

module garc_cnt8_csel (CK, RST_N, Q);
  // Power-up count. The sign-off logic runs preset the row to this value; a
  // real row powers up at any count and is cleared by RST_N.
  parameter [7:0] INIT = 8'hFB;

  input        CK;
  input        RST_N;
  output [7:0] Q;

  reg    [7:0] count;

  initial count = INIT;
  assign  Q = count;

  always @(posedge CK or negedge RST_N)
    if (!RST_N)
      count <= 8'd0;
    else
      count <= count + 8'd1;
endmodule
