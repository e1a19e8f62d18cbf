// ============================================================================
// other_module.v : a model of another cell only
// ============================================================================

module garc_other_2 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
