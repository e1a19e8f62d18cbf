// ============================================================================
// garc_sample_2.v : two-port model for the LEF writer tests
// ============================================================================

module garc_sample_2 (A, Y);
  input A;
  output Y;

  assign Y = A;
endmodule
