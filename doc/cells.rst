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
   * - adi_tff_x2
     - 52
     - adi_tff_x1 with the output switches S1 to S4 at twice the width, for the first stage of a counter
     - as adi_tff_x1
     - drawn
   * - adi_esw_x2, adi_esw_x4
     - 4
     - adi_esw_x1 at two and four times the nFET width
     - as adi_esw_x1
     - drawn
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

Switches
--------

adi_esw_x1, adi_esw_x2 and adi_esw_x4 are drawn by the switch generator (doc/template.rst) from the records below, each held in the cell's layout source. The records of adi_esw_x2 and adi_esw_x4 are the points of the sizing loop's Pareto set at 1.2 V nearest nFET widths of 1.36 and 2.72 um (doc/loop.rst). A new record is one line of the layout source and one of the schematic, followed by a rebuild of the cell's views.

.. list-table::
   :header-rows: 1

   * - Cell
     - Record
     - Fingers (n, p)
     - Size (um)
   * - adi_esw_x1
     - w_n 0.68, gamma 1, fingers 2, spacing 2
     - 2 of 0.34, 2 of 0.34
     - 3.84 by 7.56
   * - adi_esw_x2
     - w_n 1.36, gamma 1.5, fingers 4, spacing 2
     - 4 of 0.34, 6 of 0.34
     - 6.24 by 7.56
   * - adi_esw_x4
     - w_n 2.72, gamma 1, fingers 8, spacing 2
     - 8 of 0.34, 8 of 0.34
     - 7.20 by 7.56

Selector and pairs
------------------

adi_tgsel_x2 passes one edge of a phase. Its nFET and pFET take their gates from two pulses, one of which leads the edge and one of which lags it, and the complement rail takes the mirrored controls. The gate of each device is high, or low for a pFET, only while its phase sits at the level that the device cannot pass, so each device conducts only in the step in which both pulses overlap. The selector is drawn by the switch generator on the record of adi_esw_x1, with the true rail in the lower half, CN and CP on track 2 and CN_N and CP_N on track 6.

adi_and2s_x1 and adi_or2p_x1 are assemblies of two adi_esw_x1 in one row, 7.68 um wide. In adi_and2s_x1 the first switch passes A to M on C1 and the second M to Y on C2, with M and M_N carried to the second switch on Metal3. M is an output, so that the charge that Y took through M can be returned the same way. In adi_or2p_x1 both switches pass A to Y, with A, Y and their complements joined on Metal3.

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

adi_sr6_x1 is assembled from two adi_tgsel_x2 selectors (the rising switch on PHA and the falling switch on PHB), an adi_flatch_x1 released by L2 and R2, and an adi_hsw0_x1 on RST as the reset, abutted in one row. S is carried across the four parts on Metal3 at y = 1.20 um and S_N at y = 5.20 um. Each stage is 16.80 um wide.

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

The cell has no gain. Started from its operating point at full supply with no reset, it settles with Q = Q_N and QB = QB_N near mid-supply and never toggles. RST clears Q and QB to logic 0 through two half switches to logic 0 of twice the width of H1 to H8. At the width of the others the reset loses to H1 and H3, which a select node left high by the stuck state keeps closed, and the cell stays stuck with the reset applied. RST is asserted while VDD rises, or later with the clocks held and CK1 at 0 for at least 16 edge times, and is released before the clocks resume, with CK2 at either level. A pulse of RST within one CK1-low window of running clocks can leave a counter uncleared, both from the stuck power-up state and after counting. Q = QB = 0 with CK1 = 0 are units 13 to 15 of the table, in which no switch has a voltage across it. After a common reset, stages 2 to 4 of a ripple counter see CK1 = CK2 = 0.

Layout
~~~~~~

adi_tff_x1 and adi_tff_x2 are drawn flat in one row by ``adi::toggle::draw`` from the schematic's 52 devices, with one ptap and one ntap ring in each half around all of that half's devices. Each of S1 to S8 puts one transmission gate in each half at the same x, its nFET gates on one Metal2 strip through both halves and its pFET gates on another, as in adi_esw_x1. Each holder puts its nFET and its pFET in a column of its own, and the holders to logic 1 and logic 0 of Q (H1 and H2) share one column, as do those of QB (H3 and H4), so that their drains share a strip. The slots run from left to right as follows, where flipped means the true rail's devices are in the upper half.

.. list-table::
   :header-rows: 1

   * - Group
     - Slots
   * - QB side
     - R2, H7 flipped, H5, H3 and H4, S5, S7
   * - clocks
     - S3, S1, S2, S4, with the risers of CK1 and CK1_N between S3 and S1
   * - Q side
     - S8 flipped, S6 flipped, H6 flipped, H1 and H2, H8, R1

Q and QB run in the lower half and Q_N and QB_N in the upper half, so the two rails of a signal never share a half. The nets are carried on Metal3 on the odd tracks of each half and on Metal5 on the even ones (y = 0.42k), so every line has a free track on either side on its own layer. CK2 runs only in the upper half and CK2_N only in the lower half. CK1, CK1_N, SC, SC_N and SD cross the middle rail on a Metal2 riser of their own, and SD_N on the pFET gate strip of S4. Every clock pin is on its own riser track. Q and Q_N are on the output columns of S1, QB and QB_N on those of S2, and RST and RST_N on the gate strips of R1. adi_tff_x2 draws S1 to S4 with four fingers a device, and is 3.84 um wider.

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawing (eighteen parts)
     - adi_tff_x1
     - adi_tff_x2
   * - size (um)
     - 72.96 by 7.56
     - 41.28 by 7.56
     - 45.12 by 7.56
   * - area (um2)
     - 551.58
     - 312.08
     - 341.11
   * - Q wiring, to supplies and coupling (fF)
     - 2.98 and 12.76
     - 2.65 and 10.32
     - 2.86 and 13.36
   * - Q_N
     - 3.32 and 13.42
     - 2.79 and 10.09
     - 3.01 and 13.16
   * - QB
     - 4.70 and 11.71
     - 3.50 and 8.32
     - 3.86 and 11.10
   * - QB_N
     - 3.52 and 13.00
     - 2.80 and 9.92
     - 3.04 and 12.85
   * - CK1
     - 1.53 and 14.61
     - 1.50 and 12.11
     - 1.98 and 18.01
   * - CK1_N
     - 1.69 and 14.47
     - 1.57 and 14.50
     - 2.05 and 21.49
   * - CK2
     - 1.87 and 18.12
     - 1.45 and 11.70
     - 1.45 and 12.59
   * - CK2_N
     - 1.92 and 17.19
     - 1.24 and 12.63
     - 1.25 and 13.48
   * - Liberty pin capacitance of CK1, CK1_N, CK2 and CK2_N, typ_1p20V_25C (fF)
     - 45.5, 45.4, 47.7, 46.1
     - 39.3, 41.9, 35.8, 35.6
     - 54.5, 58.2, 41.7, 41.2
   * - loss per output period at 1 ns edges, typ_1p20V_25C (fJ)
     - 45.0
     - 30.6
     - 33.3

The wiring was measured by ``tclsh tcl/wiring.tcl build/extracted/CELL.spice NET ...`` on the netlists of ``signoff extract``, the first drawing's at commit "Locked limits with the counter rows" and the others at commit "Flip-flop columns within 0.05 um of a track widened". Capacitors to VDD and VSS count as to supplies and all others as coupling. The pin capacitance of the first drawing is that of its committed Liberty view, and that of the flat cells is that of the Liberty views committed with them (``make cells char`` at commit "Flip-flop views from the flat drawing"). The loss is that of ``tclsh benches/tff_toggle.tcl typ_1p20V_25C`` on the same netlists, for adi_tff_x2 from a copy of that bench with the cell renamed. The flat drawing takes a sixth off the wiring of Q and a sixth to a third off that of the clocks, but the Q line still runs about 22 um across the Q side and its coupling to the select lines and CK2_N remains the larger part. The drawing was aimed at 7 fF of wiring on Q, 25 fF on each clock pin, 25 fJ at 1 ns and 450 um2. Only the area is reached, and signoff/pending holds a row for each of the others with what was tried.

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
     - 54.5
     - 64.8
   * - at 1 ns
     - 30.6
     - 40.5
   * - at 2 ns
     - 16.1
     - 22.9
   * - at 4 ns
     - 8.3
     - 12.4
   * - reverse loss at 1 ns (fJ)
     - 30.5
     - 40.5
   * - loss_fall_ratio
     - 0.561
     - 0.625

The figures were printed by ``tclsh benches/tff_toggle.tcl CORNER`` on the flat drawing of adi_tff_x1 (commit "Flip-flop columns within 0.05 um of a track widened"), about a minute of one core at each corner. On the first drawing, eighteen abutted parts, the same bench gave 78.3, 45.0, 24.0 and 12.5 fJ at typ_1p20V_25C, and a fortieth of an edge at reltol 1e-4 moved every loss by 1.4% or less. The loss at 1 ns is now 3.8 times the 8.0 fJ of the schematic simulation in the plan. The outputs still carry about six times the 2 fF of wiring that simulation assumed, and the loss of a switch grows with the square of the capacitance it moves. The comparison of tests/second.test, R_avg V^2 / T times the sum of C^2 over the switched nets, gives 8.11 fJ against the bench's 8.27 fJ at 4 ns on the flat drawing, and gave 12.1 fJ against 12.5 fJ on the first one. A copy of the bench with the cell renamed gives count_ok = 1 and reverse_ok = 1 for adi_tff_x2 at typ_1p20V_25C.