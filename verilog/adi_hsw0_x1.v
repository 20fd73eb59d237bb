`timescale 1ns/10ps
`celldefine
module adi_hsw0_x1 (C, C_N, Y, Y_N);
	input C, C_N;
	output Y, Y_N;
	wire closed;

	assign closed = C & ~C_N;
	bufif1 (Y, 1'b0, closed);
	bufif1 (Y_N, 1'b1, closed);
endmodule
`endcelldefine
