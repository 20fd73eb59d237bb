* three nets and the supplies, for the wiring probe
.subckt small A A_N B VDD VSS
C0 A__n1 VSS 1e-15
C1 A__n2 VDD 0.5e-15
C2 A__n1 A_N__n3 2e-15
C3 A__n1 A__n2 7e-15
C4 B A_N 0.25e-15
R0 A__n1 A__n2 10
.ends
