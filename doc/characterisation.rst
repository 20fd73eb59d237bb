Characterisation
================

The Liberty views lib/adi_typ_1p20V_25C.lib and lib/adi_slow_1p08V_125C.lib are written by char/char.tcl from the netlists that ``signoff extract`` writes into build/extracted, which carry the resistance and capacitance of the wires (parasitics = "rc"). Each cell is run at each corner in one ngspice session with one thread, and every table point is set inside that session by ``alterparam`` and ``reset``. The corners are read from the locked limits file, and the models are the kit's corner sections for the MOS devices, resistors and capacitors of that corner.

Units and thresholds are those of the kit's sg13g2_stdcell libraries: 1 ns, 1 pF, 1 V, delays at 50% of the supply and transitions from 20% to 80%. Inputs are straight ramps from rail to rail, whose 20% to 80% time is the table's input transition.

Tables
------

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - input transition (ns)
     - 0.05, 0.15, 0.5, 1.5, 4, 10
   * - output load (pF)
     - 0.001, 0.003, 0.01, 0.03, 0.1

The transition axis reaches 10 ns so that the tables describe the slow power-clock edges of adiabatic operation and not only digital ones.

Arcs
----

.. list-table::
   :header-rows: 1

   * - Arc
     - Type
     - Simulation
   * - A to Y, A_N to Y_N
     - combinational, positive unate, when C & !C_N
     - the data pair moves, the switch held closed, both outputs loaded
   * - C and C_N to each output
     - three_state_enable, positive unate from C and negative from C_N
     - the control pair closes the switch with the data held; the output measured starts at the other rail and the other outputs start at their enabled level, so that only one output moves
   * - C and C_N to each output
     - three_state_disable, negative unate from C and positive from C_N
     - the control pair opens the switch while each output is pulled toward its other rail through 10 kOhm; the delay ends when the output has moved 10% of the supply from where it stood before the edge, and the transition is 20% to 80% of the way from there to the pull's rail

The two rails of a dual-rail input always move together, as the cells are used. Before an enable edge the outputs are held by a 1 S conductance that is released when the edge starts. The half switches adi_hsw0_x1 and adi_hsw1_x1 have only the arcs their constant outputs allow, one edge on Y and the other on Y_N.

The disable arcs depend on the pull, which stands for a bus keeper or the next driver. With 10 kOhm against an on-resistance of a few kOhm the output starts 10% to 25% of the supply away from its rail, and it begins to move while the control is still above 50%, so the disable delays are negative.

Selector and pairs
------------------

The enable group of adi_tgsel_x2 is CN and CP with their complements, which close the selector together. Its legal expression keeps CN and CP at one level, since either alone leaves each rail on one device, which passes one level only. The pass arcs PH to Y and PH_N to Y_N carry the condition CN & !CN_N & CP & !CP_N, and the enable and disable arcs of CN, CN_N, CP and CP_N are all taken from one edge of the whole group.

signoff's arcs check does not simulate these enable arcs or the capacitance of the four control pins, and notes that no input sequence that the legal expression allows shows them. tests/selector.test simulates the enable of CN to Y rising at 0.5 ns and 10 fF with all four rails moving, and meets the table's delay and transition within 5%, while the falling table lies outside that. The characteriser moves CN alone for its capacitance. With the whole group moving, PH at each level and the outputs settled there, the same test finds the charge of CN within 10% of the library's capacitance.

adi_and2s_x1 and adi_or2p_x1 list for each output the paths of switches that close it, each a list of controls in series. M closes through C1, Y of adi_and2s_x1 through C1 and C2 in series, and Y of adi_or2p_x1 through C1 or through C2. For each path the characteriser simulates the data edge with the controls of the path closed and every other control open, and the enable and disable edges of each control of the path with the rest of the path closed. Every arc through a path carries the levels of the controls that it holds as its condition.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Condition
   * - adi_and2s_x1
     - A to M, and C1 enabling or disabling M
     - C2 = 0
   * - adi_and2s_x1
     - A to Y
     - C1 = 1 and C2 = 1
   * - adi_and2s_x1
     - C1 enabling or disabling Y
     - C2 = 1
   * - adi_and2s_x1
     - C2 enabling or disabling Y
     - C1 = 1
   * - adi_or2p_x1
     - A to Y, once for each path
     - C1 = 1 and C2 = 0, and C1 = 0 and C2 = 1
   * - adi_or2p_x1
     - C1 enabling or disabling Y
     - C2 = 0
   * - adi_or2p_x1
     - C2 enabling or disabling Y
     - C1 = 0

In an enable edge of adi_and2s_x1 through C1 with C2 at 1, M and Y are one node, so both start at the other rail. The complement outputs start at their enabled level, as in the other switches. A run ends 100 kOhm times the load after the edge for each switch of its path. Both pairs are characterised on the 3 by 3 tables of the flip-flop.

Toggle flip-flop
----------------

adi_tff_x1 and adi_tff_x2 have a statetable of CK1 and CK2 with the state variables IQ and IQB, which Q and QB follow and Q_N and QB_N invert. While CK2 is 0 the next IQ is CK1 XOR IQB, and while CK2 is 1 the next IQB is CK1 XOR IQ. RST is a power-up clear, applied with the clocks held as the cell list states (Toggle flip-flop, Reset), and stays out of the statetable and the arcs. Asserted while CK1 is 1 it fights a closed switch, and in some states with CK1 at 0 it fights one until a select node falls, so it is no clear that timing could use. The Verilog model clears on RST, the tff_toggle bench checks the reset, and signoff's logic check starts the cell at Q = QB = 0 (start) and drives the clocks through two output periods forward and two backward (vectors). Each output has a rising_edge and a falling_edge arc from CK1. With CK2 lagging CK1 the rising edge moves Q and Q_N and the falling edge moves QB and QB_N. With CK2 leading, the cell runs backwards and the other two arcs are used. Each arc is simulated from a start in which the clock edge moves its output one way and from one in which it moves it the other way, with CK2 held at the level that passes that output and RST at 0. The outputs are held at the start's levels by a 1 S conductance, released when the clock edge starts, because the cell's operating point with RST at 0 is its stuck state. The Verilog model gives each arc as an edge-sensitive path whose data is CK1. The flip-flop's tables are 3 by 3, at slews of 0.05, 1.5 and 10 ns and loads of 0.001, 0.01 and 0.1 pF, with a template of their own. ``tclsh char/char.tcl run typ_1p20V_25C adi_tff_x1`` took 301 s of one core on the RC netlist of the flat drawing and 262 s on that of the first drawing, and the same for adi_esw_x1 on the full tables 62 s. adi_tff_x2 has the same tables and states. Both are over the 60 s a cell and corner may take, which signoff/pending records.

The leakage is written for five states, in reset and at each level of CK1 and CK2 with the outputs at the levels the forward sequence passes through, which are part of each state's condition. The outputs are held there for 1 ns and released, and the static power is read 1.9 ns later, when the cell's own half switches carry the state. Output pins have no capacitance in the view, since an output is always driven through a switch or a half switch.

Holders
-------

adi_flatch_x1 and adi_sr6_x1 hold their lines with a latch and have no data input that sets them, so their Liberty views carry pins, capacitances and leakage but no arcs. Their lines are inout pins with driver_type bus_hold, and their simulations start from the line at 0 (.nodeset). The leakage of adi_sr6_x1 is written for two of its 512 input states, idle and in reset, with every other input at 0. The flatch_hold and sr6_chain benches measure what these cells do on their transistors. The Verilog model of adi_sr6_x1 builds its switches from tranif primitives, which conduct whenever their gate is 1. In a chain it resolves x at each stage's hand-over from its rising to its falling switch. In step i+3 of stage i, PHA falls while the falling switch already ties S to PHB, still high, and P1 is still 1. On the transistors the rising switch's nFET has gate, source and drain at VDD and stays off as its gate falls with its source, but in the model it ties S to PHA, so two strong drivers of opposite value meet on S. The x spreads through the switch gates and the latches, so the block's chain and pattern lines cannot be simulated on the shipped models, and no bench compares the model of adi_sr6_x1 with its netlist.

Pin capacitance
---------------

An input's capacitance is the charge it takes over a 1 ns edge of its pair, divided by the supply, with the outputs carrying the least table load. A data input is measured with the switch open and closed, and a control input with the data at each level. The Liberty capacitance is the mean of the two, and rise_capacitance_range and fall_capacitance_range give both. An output's capacitance is measured with the switch open, or with the latch released, driving the output itself.

Leakage and power
-----------------

Each legal state of the inputs gets a leakage_power entry, the static power delivered by the supply and the input sources together at its operating point, and cell_leakage_power is their mean. No internal_power tables are written. A dual-rail edge moves both rails of a pass cell at once, and the supply energy of the edge is junction charge on the well and substrate that the next edge returns. The dissipation that matters comes from the power-clock pins and is measured by the energy bench (doc/energy.rst).

Verilog
-------

char/specify.tcl writes the specify block of each hand-written model in verilog/ from the typical library. Each delay is the table value at the middle point, 1.5 ns and 0.01 pF, and an output with one edge uses that edge for both. The first line of each model names the generator.

Sign-off draws
--------------

signoff's arcs check picks one grid point of each table by its seed. Its simulation of a point uses a maximum time step of a tenth of the run, 0.77 ns at a 4 ns slew, with reltol 1e-3. At 4 ns the output of adi_esw_x1 crosses 50% about 0.1 ns after its input, and at that step the check's own figure is not settled. The characteriser uses a maximum step of a fiftieth of the ramp or 20 ps, whichever is less.

.. list-table::
   :header-rows: 1

   * - Seed
     - Result of ``signoff run signoff/adi.toml --only arcs --seed N``
   * - 20261221
     - 588 of 589. adi_esw_x1/slow_1p08V_125C/delay/C-Y_N~pos/fall fails: the table gives 110.2 ps at slew 4000 ps and 3 fF, Y_N starting at 1.08 V, ngspice 103.2 ps (+6.8%, allowed 5.16 ps), from A=1 A_N=0 C=0 C_N=1.
   * - 7
     - 587 of 588. adi_esw_x1/typ_1p20V_25C/delay/A-Y@C&!C_N/fall fails: the table gives 53.59 ps at slew 4000 ps and 3 fF, ngspice 51.03 ps (+5.0%, allowed 2.55 ps), from A=1 A_N=0 C=1 C_N=0.
   * - 20261222
     - 589 of 589 pass.

These runs were made on libraries rebuilt by a clean ``make cells char``, which are byte-identical to the committed ones. The decks that the check wrote for the two failing items were run again with the check's own stimulus, pull and release. At the check's step they gave 102.7 ps and 51.03 ps. At a maximum step of 20 ps and reltol 1e-4 they gave 110.20 ps and 53.61 ps, and at 4 ps 53.59 ps for the second. Holding Y_N until C starts to move, as the characteriser does, or letting it go 3.4 ns earlier and leaving Y floating, as the check does, moves the first delay by less than 0.1 ps. The ramp shape, the output's start and the state of the other inputs therefore agree, and the difference is the check's time step. The characteriser is not changed, and both items stay failing under those seeds. CI's own draw passes all 589 items, so signoff/pending can hold no row for them.

tests/delay.test keeps the characteriser's side of this. It simulates both points again at a step of 0.4 ps, with the output let go when the control starts and 3.4 ns before it, and requires each table value within 1%. It also requires that the same deck at a 0.77 ns step and reltol 1e-3 falls outside 1%, so the comparison is able to fail.

Checks
------

``signoff run signoff/adi.toml`` reads both libraries in OpenSTA and Yosys and simulates each delay and transition table again at one grid point, with the pin capacitances, at both corners (liberty and arcs), and compares the committed views with those rebuilt from source (rebuilt). It does not simulate three_state_disable arcs.

tests/second.test checks the figures that signoff does not simulate again against decks written apart from the characteriser, at one point each. The disable delay and transition of C to Y falling in adi_esw_x1 (0.5 ns, 10 fF) agree within 5%, and the rising table does not, so a swapped edge shows. The capacitance of Y of the released adi_flatch_x1 agrees with a small-signal AC simulation at mid-swing within 30%, and its leakage while holding agrees with an operating point within 5%.

tests/delay.test compares the slowest, most loaded A to Y rise of the typical library with the RC lag of the ramp through R(V/2), the switch resistance at the 50% crossing, within 25%. On the extracted adi_esw_x1 the table gives 1.073 ns and R(V/2) (C_load + C_Y) gives 1.257 ns. The same lag through the swing-average resistance R_avg gives 0.511 ns, about half, because R(v) peaks at mid-swing. That case is kept in the tests and listed as a miss in tests/misses.
