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
     - 52
     - reversible dual-rail toggle flip-flop with its reset, a quadrature divide-by-two
     - CK1 CK1_N CK2 CK2_N RST RST_N Q Q_N QB QB_N VDD VSS
     - drawn
   * - adi_esw_x2, adi_esw_x4
     - 4
     - adi_esw_x1 at two and four times the width
     - as adi_esw_x1
     - not drawn
   * - adi_hsw1_x1
     - 2
     - half switch to logic 1, Y to VDD through the pFET and Y_N to VSS through the nFET
     - as adi_hsw0_x1
     - drawn
   * - adi_tgsel_x2
     - 4
     - single-edge selector, PH to Y through an nFET on CN and a pFET on CP_N, PH_N to Y_N through a pFET on CN_N and an nFET on CP
     - PH PH_N CN CN_N CP CP_N Y Y_N VDD VSS
     - drawn, also placed twice in adi_sr6_x1
   * - adi_and2s_x1
     - 8
     - series pair, M = A while C1 and Y = M while C2
     - A A_N C1 C1_N C2 C2_N M M_N Y Y_N VDD VSS
     - drawn
   * - adi_or2p_x1
     - 8
     - parallel pair, Y = A while C1 or C2
     - A A_N C1 C1_N C2 C2_N Y Y_N VDD VSS
     - drawn

Selector and pairs
------------------

adi_tgsel_x2 passes one edge of a phase. Its nFET and pFET take their gates from two pulses, one of which leads the edge and one of which lags it, and the complement rail takes the mirrored controls. The gate of each device is high, or low for a pFET, only while its phase sits at the level that the device cannot pass, so each device conducts only in the step in which both pulses overlap. The selector is drawn on the record of adi_esw_x1, with the true rail in the lower half, CN and CP on track 2 and CN_N and CP_N on track 6.

adi_and2s_x1 and adi_or2p_x1 are assemblies of two adi_esw_x1 in one row, 8.64 um wide. In adi_and2s_x1 the first switch passes A to M on C1 and the second M to Y on C2, with M and M_N carried to the second switch on Metal3. M is an output, so that the charge that Y took through M can be returned the same way. In adi_or2p_x1 both switches pass A to Y, with A, Y and their complements joined on Metal3.

The legal expressions of the sign-off configuration state the control states each cell is meant for, and the Verilog models print a message when a forbidden state lasts 10 ps or more.

.. list-table::
   :header-rows: 1

   * - Cell
     - Closed
     - Open
     - Forbidden
   * - adi_tgsel_x2
     - CN = 1 and CP = 1
     - CN = 0 and CP = 0
     - a pair at one level, or CN and CP apart, which leaves each rail on one device
   * - adi_and2s_x1
     - M while C1 = 1, Y while C1 = 1 and C2 = 1
     - M while C1 = 0, Y while either is 0
     - a pair at one level
   * - adi_or2p_x1
     - Y while C1 = 1 or C2 = 1
     - Y while C1 = 0 and C2 = 0
     - a pair at one level

With C1 = 0 and C2 = 1, M and Y of adi_and2s_x1 float together.

Six-phase chain
---------------

adi_sr6_x1 is assembled from two adi_tgsel_x2 selectors (the rising switch on PHA and the falling switch on PHB), an adi_flatch_x1 released by L2 and R2, and an adi_hsw0_x1 on RST as the reset, abutted in one row. S is carried across the four parts on Metal3 at y = 1.20 um and S_N at y = 5.20 um. Each stage is 17.76 um wide.

Two rules hold for the chain stage and its line, and the sr6_chain bench shows both.

A latch that powers up at 1 is never cleared by the chain itself, and its pulse would drive the neighbouring stages against their latches. adi_sr6_x1 therefore carries a half switch to logic 0 on S and S_N, driven by a reset that is on while VDD rises and stays on until the phases run. One run of the chain bench starts from every latch at 1.

A pulse launched at the head ports in every six-step cycle shorts two phases through S, because the next pulse turns on the rising switch's pFET while S is still at 1 and PHA falls. Launches at the head ports are therefore at least 12 steps apart, and the chain bench launches two pulses at that interval.

Toggle flip-flop
----------------

adi_tff_x1 divides a pair of quadrature clocks by two. CK1 and CK2 are dual-rail trapezoidal clocks of period eight units, each edge one unit long, with CK2 lagging CK1 by two units. Q and QB are dual-rail outputs in quadrature at half the clock frequency. Each transition of CK1 moves exactly one output, through one of the four full switches S1 to S4, whose controls A to D are set from CK2 through S5 to S8. Half switches H1 to H8 hold Q, QB and the select nodes wherever their switches are open.

.. list-table::
   :header-rows: 1

   * - Part
     - Connects
     - Closed while
   * - S1, S3
     - Q to CK1, Q to CK1_N
     - A, C
   * - S2, S4
     - QB to CK1_N, QB to CK1
     - B, D
   * - S5, S7
     - A to CK2_N, C to CK2_N
     - QB = 0, QB = 1
   * - S6, S8
     - B to CK2, D to CK2
     - Q = 1, Q = 0
   * - H1, H3
     - Q to logic 1, QB to logic 1
     - B, C
   * - H2, H4
     - Q to logic 0, QB to logic 0
     - D, A
   * - H5 to H8
     - A, B, C and D to logic 0
     - QB = 1, Q = 0, QB = 0, Q = 1
   * - R1, R2
     - Q to logic 0, QB to logic 0
     - RST = 1

The table below gives one output period with CK2 lagging CK1. An entry of rises or falls marks a signal that moves during that unit, and every other entry is the level it holds through the unit. Every switch and half switch closes and opens while both of its ends are at the same level.

.. list-table::
   :header-rows: 1

   * - Unit
     - CK1
     - CK2
     - A
     - B
     - C
     - D
     - Q
     - QB
   * - 0
     - rises
     - 0
     - 1
     - 0
     - 0
     - 0
     - rises
     - 0
   * - 1
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
   * - 2
     - 1
     - rises
     - falls
     - rises
     - 0
     - 0
     - 1
     - 0
   * - 3
     - 1
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 0
   * - 4
     - falls
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - rises
   * - 5
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
   * - 6
     - 0
     - falls
     - 0
     - falls
     - rises
     - 0
     - 1
     - 1
   * - 7
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 1
     - 1
   * - 8
     - rises
     - 0
     - 0
     - 0
     - 1
     - 0
     - falls
     - 1
   * - 9
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1
   * - 10
     - 1
     - rises
     - 0
     - 0
     - falls
     - rises
     - 0
     - 1
   * - 11
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 12
     - falls
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - falls
   * - 13
     - 0
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 14
     - 0
     - falls
     - rises
     - 0
     - 0
     - falls
     - 0
     - 0
   * - 15
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0

At rest the cell is two transparent dual-rail latches. While CK2 is 0, Q follows CK1 XOR QB through S1 or S3 and QB is held. While CK2 is 1, QB follows CK1 XOR Q through S2 or S4 and Q is held. The Liberty state table and the Verilog model state exactly this.

Count direction
~~~~~~~~~~~~~~~

With CK2 lagging CK1, Q moves on the rising edges of CK1 and QB on its falling edges, and Q rises a quarter output period before QB. A ripple counter that feeds (Q, QB) of one stage to (CK1, CK2) of the next therefore counts down when the word Q4..Q1 is read, and up on the complement rails. With CK2 leading CK1 the sequence runs backwards. Q then moves on the falling edges of CK1 and QB on its rising edges, and QB leads Q. The Liberty arcs, CK1 to Q and Q_N on the rising edge and CK1 to QB and QB_N on the falling edge, describe the forward direction.

Reset
~~~~~

The cell has no gain. Started from its operating point at full supply with no reset, it settles with Q = Q_N and QB = QB_N near mid-supply and never toggles. RST clears Q and QB to logic 0 through two half switches to logic 0 of twice the width of H1 to H8. At the width of the others the reset loses to H1 and H3, which a select node left high by the stuck state keeps closed, and the cell stays stuck with the reset applied. RST is asserted while VDD rises, or later while CK1 is 0, and released while CK1 is 0, with CK2 at either level. Q = QB = 0 with CK1 = 0 are units 13 to 15 of the table, in which no switch has a voltage across it. After a common reset, stages 2 to 4 of a ripple counter see CK1 = CK2 = 0.

Layout
~~~~~~

adi_tff_x1 is an assembly of 18 parts in one row, 72.96 um wide: eight adi_esw_x1 for S1 to S8, six adi_hsw0_x1 for H2 and H4 to H8, two adi_hsw1_x1 for H1 and H3, turned upside down, and two adi_hsw0_x2 for the reset. adi_hsw0_x2 is a part of this cell only, an adi_hsw0_x1 with two fingers a device. The true rails of Q, QB, A to D and the clocks run on Metal3 in the lower half and the complements in the upper half, on the router's Metal3 tracks at y = 0.42k. Each clock has a Metal2 riser on a free track that joins its two lines and carries its pin. The parts are ordered so that the outputs run beside few other switching lines. The outputs carry about 16 fF of wiring each, measured in the RC netlist of ``signoff extract``, against the 2 fF a node of the schematic simulation in the plan.

Bench
~~~~~

benches/tff_toggle.tcl runs on the netlist of ``signoff extract`` at each corner. Every run starts from the operating point at full supply with RST low, which is the stuck state, asserts RST in the next edge and releases it while CK1 is 0. reset_high and reset_low release it with CK2 at 1 and at 0 and then count forward for three output periods. count_ok is 1 when these runs and the loss runs count forward, with every move of Q inside a rising edge of CK1 and every move of QB inside a falling edge, Q leading QB by a quarter output period, the complement rails crossing with the true rails and every rail reaching within 5% of both supplies. reverse_ok judges a run with CK2 leading CK1 by the reverse sequence. The loss is the energy of all sources over two output periods, one output period after the clocks resume, halved. The maximum time step is a twentieth of an edge at reltol 1e-3.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - count_ok
     - 1
     - 1
   * - reverse_ok
     - 1
     - 1
   * - reset_high_ok, reset_low_ok
     - 1, 1
     - 1, 1
   * - loss per output period at 0.5 ns edges (fJ)
     - 78.3
     - 90.2
   * - at 1 ns
     - 45.0
     - 58.3
   * - at 2 ns
     - 24.0
     - 33.7
   * - at 4 ns
     - 12.5
     - 18.3
   * - reverse loss at 1 ns (fJ)
     - 45.0
     - 58.1
   * - loss_fall_ratio
     - 0.575
     - 0.647

The figures were printed by ``tclsh benches/tff_toggle.tcl CORNER``, which took 51 s of one core at each corner. A fortieth of an edge at reltol 1e-4 moved every loss by 1.4% or less and took 90 s. The loss at 1 ns is 5.6 times the 8.0 fJ of the schematic simulation in the plan. The outputs carry eight times the 2 fF of wiring that simulation assumed, and the loss of a switch grows with the square of the capacitance it moves. tests/second.test compares the loss at 4 ns edges with R_avg V^2 / T times the sum of C^2 over the transitions of each switched net, taking C from the wiring of the RC netlist and the device capacitance of the pins on the net, and finds 12.1 fJ against the bench's 12.5 fJ.
