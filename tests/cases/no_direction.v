// ============================================================================
// no_direction.v : garc_sample_2 with port Y left undeclared
// ============================================================================

module garc_sample_2 (A, Y);
  input A;

  assign Y = A;
endmodule
