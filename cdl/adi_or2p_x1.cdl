* adi_or2p_x1 parallel pair, Y from A while C1 or C2
.SUBCKT adi_or2p_x1 A A_N C1 C1_N C2 C2_N Y Y_N VDD VSS
*.PININFO A:I A_N:I C1:I C1_N:I C2:I C2_N:I Y:O Y_N:O VDD:B VSS:B
* first switch, on C1
MN0 Y C1 A VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP0 Y C1_N A VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MN1 Y_N C1 A_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP1 Y_N C1_N A_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
* second switch, on C2
MN2 Y C2 A VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP2 Y C2_N A VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MN3 Y_N C2 A_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP3 Y_N C2_N A_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
.ENDS
