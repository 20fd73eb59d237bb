* adi_and2s_x1 series pair, M from A while C1 and Y from M while C2
.SUBCKT adi_and2s_x1 A A_N C1 C1_N C2 C2_N M M_N Y Y_N VDD VSS
*.PININFO A:I A_N:I C1:I C1_N:I C2:I C2_N:I M:O M_N:O Y:O Y_N:O VDD:B VSS:B
* first switch, M from A while C1
MN0 M C1 A VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP0 M C1_N A VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MN1 M_N C1 A_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP1 M_N C1_N A_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
* second switch, Y from M while C2
MN2 Y C2 M VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP2 Y C2_N M VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MN3 Y_N C2 M_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP3 Y_N C2_N M_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
.ENDS
