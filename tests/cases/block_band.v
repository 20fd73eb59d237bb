module block_band (PH0, PH1, PH3, PH4, P1, P1_N, P3, P3_N, N1, N1_N, N3, N3_N,
	L2, L2_N, R2, R2_N, S, S_N, RST, RST_N);
	input PH0, PH1, PH3, PH4, P1, P1_N, P3, P3_N, N1, N1_N, N3, N3_N;
	input L2, L2_N, R2, R2_N, RST, RST_N;
	inout S, S_N;

	adi_sr6_x1 stage (.PHA(PH0), .PHA_N(PH3), .PHB(PH1), .PHB_N(PH4),
		.P1(P1), .P1_N(P1_N), .P3(P3), .P3_N(P3_N), .N1(N1), .N1_N(N1_N), .N3(N3), .N3_N(N3_N),
		.L2(L2), .L2_N(L2_N), .R2(R2), .R2_N(R2_N), .S(S), .S_N(S_N), .RST(RST), .RST_N(RST_N));
endmodule
