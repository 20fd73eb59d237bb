module block_unknown (A, A_N, C, C_N, Y, Y_N);
	input A, A_N, C, C_N;
	output Y, Y_N;
	wire M, M_N;

	adi_esw_x1 first (.A(A), .A_N(A_N), .C(C), .C_N(C_N), .Y(M), .Y_N(M_N));
	adi_nand9_x1 second (.A(M), .A_N(M_N), .C(C), .C_N(C_N), .Y(Y), .Y_N(Y_N));
endmodule
