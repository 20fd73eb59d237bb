* adi_hsw1_x1 half switch to logic 1
.SUBCKT adi_hsw1_x1 C C_N Y Y_N VDD VSS
*.PININFO C:I C_N:I Y:O Y_N:O VDD:B VSS:B
MN0 Y_N C VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MP0 Y C_N VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
.ENDS
