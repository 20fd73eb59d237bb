* no capacitors
.subckt small A VSS
R0 A__n1 VSS 10
.ends
