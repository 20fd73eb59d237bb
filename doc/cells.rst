Cell list
=========

Every logic signal X is a pair of wires X and X_N. A switch is closed while its control C is 1 and C_N is 0. Power-clocks are inputs like any other pin. The library's cells are listed below with their ports, and those not drawn yet carry a row in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Cell
     - FETs
     - Function
     - Ports
     - State
   * - adi_esw_x1
     - 4
     - electroid switch, Y = A and Y_N = A_N while C = 1, else both float
     - A A_N C C_N Y Y_N VDD VSS
     - drawn
   * - adi_hsw0_x1
     - 2
     - half switch to logic 0, Y to VSS through the nFET and Y_N to VDD through the pFET while C = 1
     - C C_N Y Y_N VDD VSS
     - drawn
   * - adi_flatch_x1
     - 8
     - floating latch on Y and Y_N, holds while D1 = 0 and D2 = 0, floats while either is 1
     - D1 D1_N D2 D2_N Y Y_N VDD VSS
     - drawn
   * - adi_sr6_x1
     - 18
     - one stage of the six-phase chain
     - PHA PHA_N PHB PHB_N P1 P1_N P3 P3_N N1 N1_N N3 N3_N L2 L2_N R2 R2_N S S_N RST RST_N VDD VSS
     - drawn
   * - adi_tff_x1
     - 48
     - reversible dual-rail toggle flip-flop, a quadrature divide-by-two
     - CK1 CK1_N CK2 CK2_N Q Q_N QB QB_N VDD VSS
     - not drawn
   * - adi_esw_x2, adi_esw_x4
     - 4
     - adi_esw_x1 at two and four times the width
     - as adi_esw_x1
     - not drawn
   * - adi_hsw1_x1
     - 2
     - half switch to logic 1, Y to VDD through the pFET and Y_N to VSS through the nFET
     - as adi_hsw0_x1
     - not drawn
   * - adi_tgsel_x2
     - 4
     - single-edge selector
     - PH PH_N CN CN_N CP CP_N Y Y_N VDD VSS
     - drawn as a part of adi_sr6_x1, no views of its own
   * - adi_and2s_x1
     - 8
     - series pair, M = A while C1 and Y = M while C2
     - A A_N C1 C1_N C2 C2_N M M_N Y Y_N VDD VSS
     - not drawn
   * - adi_or2p_x1
     - 8
     - parallel pair, Y = A while C1 or C2
     - A A_N C1 C1_N C2 C2_N Y Y_N VDD VSS
     - not drawn

Six-phase chain
---------------

adi_sr6_x1 is assembled from two adi_tgsel_x2 selectors (the rising switch on PHA and the falling switch on PHB), an adi_flatch_x1 released by L2 and R2, and an adi_hsw0_x1 on RST as the reset, abutted in one row. S is carried across the four parts on Metal3 at y = 1.20 um and S_N at y = 5.20 um. Each stage is 17.76 um wide.

Two rules hold for the chain stage and its line, and the sr6_chain bench shows both.

A latch that powers up at 1 is never cleared by the chain itself, and its pulse would drive the neighbouring stages against their latches. adi_sr6_x1 therefore carries a half switch to logic 0 on S and S_N, driven by a reset that is on while VDD rises and stays on until the phases run. One run of the chain bench starts from every latch at 1.

A pulse launched at the head ports in every six-step cycle shorts two phases through S, because the next pulse turns on the rising switch's pFET while S is still at 1 and PHA falls. Launches at the head ports are therefore at least 12 steps apart, and the chain bench launches two pulses at that interval.
