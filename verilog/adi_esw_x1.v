`timescale 1ns/10ps
`celldefine
module adi_esw_x1 (A, A_N, C, C_N, Y, Y_N);
	input A, A_N, C, C_N;
	output Y, Y_N;
	wire closed;

	assign closed = C & ~C_N;
	bufif1 (Y, A, closed);
	bufif1 (Y_N, A_N, closed);
endmodule
`endcelldefine
