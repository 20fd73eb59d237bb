* adi_sr6_x1 one stage of the six-phase chain, with its reset
.SUBCKT adi_sr6_x1 PHA PHA_N PHB PHB_N P1 P1_N P3 P3_N N1 N1_N N3 N3_N L2 L2_N R2 R2_N S S_N RST RST_N VDD VSS
*.PININFO PHA:I PHA_N:I PHB:I PHB_N:I P1:I P1_N:I P3:I P3_N:I N1:I N1_N:I N3:I N3_N:I
*.PININFO L2:I L2_N:I R2:I R2_N:I S:B S_N:B RST:I RST_N:I VDD:B VSS:B
* rising switch, S from PHA and S_N from PHA_N
MN0 S P1 PHA VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP0 S P3_N PHA VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MN1 S_N P3 PHA_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP1 S_N P1_N PHA_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
* falling switch, S from PHB and S_N from PHB_N
MN2 S N1 PHB VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP2 S N3_N PHB VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MN3 S_N N3 PHB_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MP3 S_N N1_N PHB_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
* floating latch, released by L2 or R2
MN4 S S_N FOOT VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN5 S_N S FOOT VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 FOOT L2_N MID_N VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 MID_N R2_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 S S_N HEAD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 S_N S HEAD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP6 HEAD L2 MID_P VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP7 MID_P R2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* reset, S to logic 0 while RST = 1
MN8 S RST VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MP8 S_N RST_N VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
.ENDS
