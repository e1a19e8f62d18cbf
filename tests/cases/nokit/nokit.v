// ============================================================================
// nokit.v : made-up library Verilog of two cells
// ============================================================================

`timescale 1ns / 10ps

module nokit_and2_10 (X, A, B, C);
	output X;
	input A, B, C;

	and (X, A, B, C);
endmodule

module nokit_and2_1 (X, A, B);
	output X;
	input A, B;

	and (X, A, B);
endmodule
