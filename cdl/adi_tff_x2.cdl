* adi_tff_x2 reversible dual-rail toggle flip-flop, with its reset, output switches S1 to S4 at twice the width
.SUBCKT adi_tff_x2 CK1 CK1_N CK2 CK2_N RST RST_N Q Q_N QB QB_N VDD VSS
*.PININFO CK1:I CK1_N:I CK2:I CK2_N:I RST:I RST_N:I Q:O Q_N:O QB:O QB_N:O VDD:B VSS:B
* S1, Q from CK1 while A
MS1N0 Q SA CK1 VSS sg13_lv_nmos m=1 w=1360.00n l=130.00n ng=4
MS1P0 Q SA_N CK1 VDD sg13_lv_pmos m=1 w=1360.00n l=130.00n ng=4
MS1N1 Q_N SA CK1_N VSS sg13_lv_nmos m=1 w=1360.00n l=130.00n ng=4
MS1P1 Q_N SA_N CK1_N VDD sg13_lv_pmos m=1 w=1360.00n l=130.00n ng=4
* S2, QB from CK1_N while B
MS2N0 QB SB CK1_N VSS sg13_lv_nmos m=1 w=1360.00n l=130.00n ng=4
MS2P0 QB SB_N CK1_N VDD sg13_lv_pmos m=1 w=1360.00n l=130.00n ng=4
MS2N1 QB_N SB CK1 VSS sg13_lv_nmos m=1 w=1360.00n l=130.00n ng=4
MS2P1 QB_N SB_N CK1 VDD sg13_lv_pmos m=1 w=1360.00n l=130.00n ng=4
* S3, Q from CK1_N while C
MS3N0 Q SC CK1_N VSS sg13_lv_nmos m=1 w=1360.00n l=130.00n ng=4
MS3P0 Q SC_N CK1_N VDD sg13_lv_pmos m=1 w=1360.00n l=130.00n ng=4
MS3N1 Q_N SC CK1 VSS sg13_lv_nmos m=1 w=1360.00n l=130.00n ng=4
MS3P1 Q_N SC_N CK1 VDD sg13_lv_pmos m=1 w=1360.00n l=130.00n ng=4
* S4, QB from CK1 while D
MS4N0 QB SD CK1 VSS sg13_lv_nmos m=1 w=1360.00n l=130.00n ng=4
MS4P0 QB SD_N CK1 VDD sg13_lv_pmos m=1 w=1360.00n l=130.00n ng=4
MS4N1 QB_N SD CK1_N VSS sg13_lv_nmos m=1 w=1360.00n l=130.00n ng=4
MS4P1 QB_N SD_N CK1_N VDD sg13_lv_pmos m=1 w=1360.00n l=130.00n ng=4
* S5, A from CK2_N while QB = 0
MS5N0 SA QB_N CK2_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MS5P0 SA QB CK2_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MS5N1 SA_N QB_N CK2 VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MS5P1 SA_N QB CK2 VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
* S6, B from CK2 while Q = 1
MS6N0 SB Q CK2 VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MS6P0 SB Q_N CK2 VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MS6N1 SB_N Q CK2_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MS6P1 SB_N Q_N CK2_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
* S7, C from CK2_N while QB = 1
MS7N0 SC QB CK2_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MS7P0 SC QB_N CK2_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MS7N1 SC_N QB CK2 VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MS7P1 SC_N QB_N CK2 VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
* S8, D from CK2 while Q = 0
MS8N0 SD Q_N CK2 VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MS8P0 SD Q CK2 VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MS8N1 SD_N Q_N CK2_N VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MS8P1 SD_N Q CK2_N VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
* H1, Q to logic 1 while B
MH1P0 Q SB_N VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
MH1N0 Q_N SB VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
* H2, Q to logic 0 while D
MH2N0 Q SD VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MH2P0 Q_N SD_N VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
* H3, QB to logic 1 while C
MH3P0 QB SC_N VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
MH3N0 QB_N SC VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
* H4, QB to logic 0 while A
MH4N0 QB SA VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MH4P0 QB_N SA_N VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
* H5, A to logic 0 while QB = 1
MH5N0 SA QB VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MH5P0 SA_N QB_N VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
* H6, B to logic 0 while Q = 0
MH6N0 SB Q_N VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MH6P0 SB_N Q VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
* H7, C to logic 0 while QB = 0
MH7N0 SC QB_N VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MH7P0 SC_N QB VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
* H8, D to logic 0 while Q = 1
MH8N0 SD Q VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MH8P0 SD_N Q_N VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
* R1 and R2, Q and QB to logic 0 while RST = 1
MR1N0 Q RST VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MR1P0 Q_N RST_N VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
MR2N0 QB RST VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=2
MR2P0 QB_N RST_N VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=2
.ENDS
