* adi_flatch_x1 floating latch, held while D1 = 0 and D2 = 0
.SUBCKT adi_flatch_x1 D1 D1_N D2 D2_N Y Y_N VDD VSS
*.PININFO D1:I D1_N:I D2:I D2_N:I Y:B Y_N:B VDD:B VSS:B
MN0 Y Y_N FOOT VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 Y_N Y FOOT VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 FOOT D1_N MID_N VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 MID_N D2_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 Y Y_N HEAD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 Y_N Y HEAD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 HEAD D1 MID_P VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 MID_P D2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
