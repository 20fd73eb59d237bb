* adi_tgsel_x2 single-edge selector, true rail in the lower half
.SUBCKT adi_tgsel_x2 PH PH_N CN CN_N CP CP_N Y Y_N VDD VSS
*.PININFO PH:I PH_N:I CN:I CN_N:I CP:I CP_N:I Y:O Y_N:O VDD:B VSS:B
MN0 Y CN PH VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP0 Y CP_N PH VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MN1 Y_N CP PH_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP1 Y_N CN_N PH_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
.ENDS
