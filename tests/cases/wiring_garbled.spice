* a capacitor without its value
.subckt small A VSS
C0 A__n1 VSS
.ends
