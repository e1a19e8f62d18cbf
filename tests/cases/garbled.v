// ============================================================================
// garbled.v : truncated garc_sample_2 header, no endmodule
// ============================================================================

module garc_sample_2 (A, Y
  input A
  output Y
