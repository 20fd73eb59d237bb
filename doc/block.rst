Routed block
============

The routed block places and routes the library's central cells with OpenROAD and shows that they pass the kit's DRC and LVS as drawn, in the same rows as cells of the kit. block/adi_block.v holds a reversible four-bit ripple counter, tapered with adi_tff_x2 as its first stage and adi_tff_x1 after it, a line of sixteen adi_sr6_x1 stages, the selectors and floating latches of two pattern lines driven by the chain's pulses, a spare row with one adi_esw_x1, adi_esw_x2, adi_esw_x4, adi_hsw0_x1, adi_hsw1_x1, adi_flatch_x1, adi_tgsel_x2, adi_and2s_x1 and adi_or2p_x1, and a four-bit ripple counter of the kit's sg13g2_dfrbp_1 with its own ports.

``make block`` runs block/flow.tcl in OpenROAD on one thread with seed 42 and writes build/block/adi_block.odb and adi_block.def, and then block/gds.py writes build/block/adi_block.gds in KLayout from the DEF, the kit's cell GDS for the kit cells and build/gds for the library's cells. The flow also writes the antenna report build/block/antennas.txt and the wiring report build/block/wires.txt, and ``make block`` ends by reading the antenna report with block/antennas.tcl. The settings of the block (netlist, core, fixed cells) are in block/adi_block.tcl. Another settings file is given by BLOCK_CONFIG, which the tests use for their small cases.

Netlist
-------

count1 to count4 form the counter. count1 is an adi_tff_x2, the others adi_tff_x1. count1 is clocked by the block's CK1, CK1_N, CK2 and CK2_N, and each later stage takes Q, Q_N, QB and QB_N of the one before as CK1, CK1_N, CK2 and CK2_N. chain0 to chain15 form the chain. Stage i takes PHA from PH(i mod 6), PHA_N from PH(i+3), PHB from PH(i+1) and PHB_N from PH(i+4), and its controls from the pulses of its neighbours as in the chain bench (doc/chain.rst). Inside the block the pulse of stage i is the net s(i) with its complement s(i)_n. The pattern lines are described below. The spare cells are spare_esw, spare_esw2, spare_esw4, spare_hsw0, spare_hsw1, spare_flatch, spare_tgsel, spare_and2s and spare_or2p.

kit1 to kit4 form the kit counter, each an sg13g2_dfrbp_1 whose D takes its own Q_N, the net kit_qn(i), so that it toggles on every rising edge of its CLK. kit1 is clocked by KIT_CLK and each later stage by kit_qn of the one before, so that a falling Q of stage i clocks stage i+1 and KIT_Q4 to KIT_Q1 count up. KIT_RST_N drives RESET_B of all four. The counter needs no kit inverter, buffer or tie cell, since every stage has its own Q_N and every input pin is driven by a port or by a Q_N.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - PH0 to PH5
     - input
     - the six phases, PHk_N being PH(k+3)
   * - CK1, CK1_N, CK2, CK2_N
     - input
     - clocks of count1
   * - COUNT_RST, COUNT_RST_N
     - input
     - reset of the four counter stages, applied with the clocks held as the cell list states (Toggle flip-flop, Reset)
   * - Q1 to Q4, Q1_N to Q4_N
     - output
     - the count, Q of each stage
   * - QB4, QB4_N
     - output
     - QB of count4
   * - CHAIN_RST, CHAIN_RST_N
     - input
     - reset of the sixteen chain stages
   * - H1 to H3, H1_N to H3_N
     - input
     - the head pulses s(-1) to s(-3)
   * - T0 to T2, T0_N to T2_N
     - input
     - the tail pulses s(16) to s(18)
   * - PAT1, PAT1_N
     - output
     - pattern line 1, ``000/111\00000``
   * - PAT2, PAT2_N
     - output
     - pattern line 2, ``\00/11\00/11``
   * - ESW_pin, ESW2_pin, ESW4_pin, HSW0_pin, HSW1_pin, FLATCH_pin, TGSEL_pin, AND2S_pin, OR2P_pin
     - as the cell's pin
     - every pin of the spare cells, for example ESW_A_N, FLATCH_Y or AND2S_M
   * - KIT_CLK
     - input
     - clock of kit1
   * - KIT_RST_N
     - input
     - reset of the four kit stages, active low
   * - KIT_Q1 to KIT_Q4
     - output
     - the count of the kit counter, Q of each stage
   * - VDD, VSS
     - supply
     - the grid, on TopMetal1 and TopMetal2

Pattern lines
-------------

The two pattern lines are the patterns ``000/111\00000`` and ``\00/11\00/11`` of the clock generator in section IV of the electroid paper. Each character is one step of 60 degrees of the trapezoidal six-phase clocks, and a ``/`` or ``\`` is the step of a rise or a fall. Step 0 of both patterns is the step in which s(6) rises, six steps after the launch, so the steps of the patterns fall on the same phases as those of the chain. Line 1 rises in step 3 and falls in step 7. Line 2 falls in steps 0 and 6 and rises in steps 3 and 9, which is PH3 itself for two cycles.

Every selector takes one pulse on both of its controls, so CN and CP are s(k) and CN_N and CP_N are s(k)_n. A selector on s(k) closes in the step in which s(k) rises, is fully on for the next three steps and opens in the step after them. Each k is chosen so that its selector closes and opens only in steps in which the phase is flat and at the level of the line. The latch of a line is released for each edge by the pulse that rises two steps before it, as in the chain stage.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Phase (PH, PH_N)
     - Pulse
     - Line
     - Role
   * - pat1_rise
     - adi_tgsel_x2
     - PH3, PH0
     - s7
     - PAT1
     - passes the rise of PH3 in step 3, on from step 2 to step 4
   * - pat1_fall
     - adi_tgsel_x2
     - PH4, PH1
     - s11
     - PAT1
     - passes the fall of PH4 in step 7, on from step 6 to step 8
   * - pat1_hold
     - adi_flatch_x1
     -
     - s7, s11
     - PAT1
     - holds line 1, released from step 2 to step 4 and from step 6 to step 8
   * - pat2_pass0 to pat2_pass3
     - adi_tgsel_x2
     - PH3, PH0
     - s4, s7, s10, s13
     - PAT2
     - pass PH3 from step -1 to step 10, each on for three steps and overlapping the next by one
   * - pat2_hold
     - adi_flatch_x1
     -
     - release2 on D1 and D2
     - PAT2
     - holds line 2 outside the pattern
   * - release2_rise
     - adi_tgsel_x2
     - PH5, PH2
     - s3
     - release2
     - passes the rise of PH5 in step -1
   * - release2_fall
     - adi_tgsel_x2
     - PH1, PH4
     - s14
     - release2
     - passes the fall of PH1 in step 10
   * - release2_hold
     - adi_flatch_x1
     -
     - s3, s14
     - release2
     - holds release2 between its edges
   * - pat1_reset, release2_reset
     - adi_hsw0_x1
     -
     - CHAIN_RST
     - PAT1, release2
     - set the line to 0 while the chain is reset
   * - pat2_reset
     - adi_hsw1_x1
     -
     - CHAIN_RST
     - PAT2
     - sets line 2 to 1 while the chain is reset

Line 1 is handed over from pat1_rise to pat1_fall in step 5, while PH3 and PH4 are both high and s7 falls as s11 rises.

A latch released by chain pulses alone cannot serve line 2, since its two release inputs cover two of the line's four edges and it would hold the line against the other two. The internal line release2 is therefore built like line 1. It rises in step -1 and falls in step 10 and releases pat2_hold on both inputs, and pat2_hold lets go and takes hold again only in those steps, while PH3 is high and a selector holds line 2 to it. Without pat2_hold an open selector would leave line 2 floating between launches, where the coupling from PH3 moves it (doc/chain.rst, Selector bench).

The latches power up in either state, so every line has a half switch on the chain's reset, which sets line 1 and release2 to 0 and line 2 to 1 before the first launch.

Counted from the launch, in which s(0) rises, release2_fall opens in step 18, and release2_rise of the next launch closes in its step 3, which must come later. Launches at the head ports are therefore at least 18 steps apart when the pattern lines run, not 12 as for the chain alone. With launches 12 steps apart both selectors would be on in steps 16 and 17 and would tie PH1 to PH5 through release2 while one of them moves.

Floorplan
---------

The core is 252 sites wide, which the spare row needs, and holds as many double rows as take the netlist's cell area at a utilisation of 40%, but never fewer than the 14 that the core ring needs. The netlist's 3930 um2 of cells fill 11 double rows at that utilisation, so the core is 14 double rows, 120.96 by 105.84 um. The die is 161.28 by 151.20 um, with the core's lower left corner at (20.16, 22.68). The margins are whole sites across and whole rows up, so the cells' Metal2 pins fall on the kit's tracks, and they leave room for the core ring outside the core. ``initialize_floorplan -site CoreSite -additional_sites DoubleCoreSite`` makes 28 CoreSite rows and 14 DoubleCoreSite rows over the same core. The library cells stand on the double rows and the kit cells on the CoreSite rows. Every double row starts on a VSS row line, so a library cell finds VSS on its outer rails and VDD on its middle rail in either orientation, and the two kinds of cell share the rails. The routing tracks are those of the kit's flow configuration (libs.tech/librelane/sg13g2_stdcell/tracks.info). Pins are placed on Metal2 along the top and bottom edges and on Metal3 along the sides, and signal nets are routed on Metal2 to Metal5.

Row use
-------

The spare cells are fixed on the top double row, 4.80, 15.36, 28.32, 44.16, 54.72, 65.28, 77.28, 87.84 and 102.24 um from the core's left edge, in the order of the port table, and the rest of that row is blocked while the other cells are placed. Global and detailed placement place the two counters, the chain and the pattern lines, and the antenna diodes are added after routing (Antennas). Every site left over holds a kit fill cell. The table gives the run below, by the lower edge of each double row in core coordinates.

.. list-table::
   :header-rows: 1

   * - Double row (um)
     - Cells
   * - 98.28
     - spare_esw, spare_esw2, spare_esw4, spare_hsw0, spare_hsw1, spare_flatch, spare_tgsel, spare_and2s, spare_or2p
   * - 83.16 to 90.72
     - chain0, chain14, chain15, pat2_hold, pat2_pass3, pat2_reset, release2_rise, release2_hold, release2_reset and the diode on T0, and kit1 to kit4 on the CoreSite rows from 86.94 to 94.50, kit3 and kit4 side by side on the highest
   * - 37.80 to 75.60
     - chain1 to chain13, the four cells of line 1, pat2_pass0 to pat2_pass2 and release2_fall
   * - 30.24
     - fill only
   * - 0 to 22.68
     - count4, count1, count3 and count2 upwards, one a row

The library cells tap themselves. The kit's flow configuration places no tap or end cap, because sg13g2_stdcell has none, and its fill cells hold no device. Gaps are filled with sg13g2_fill_1, _2, _4 and _8 only, and the only other kit cells are the counter's sg13g2_dfrbp_1 and the antenna diodes, sg13g2_antennanp. The kit's decap cells break M1.b in the kit's DRC deck and are never placed.

Power grid
----------

The grid is that of the kit's flow configuration (libs.tech/librelane/config.tcl).

.. list-table::
   :header-rows: 1

   * - Part
     - Layer
     - Width (um)
     - Placement
   * - rails
     - Metal1
     - 0.44
     - on every row line, run on to the ring
   * - vertical stripes
     - TopMetal1
     - 2.2
     - VDD and VSS 4.0 um apart, the first VDD centred 13.6 um from the core's left edge, repeated every 75.6 um
   * - horizontal stripes
     - TopMetal2
     - 2.2
     - as the vertical ones, from the core's lower edge
   * - core ring
     - TopMetal1 and TopMetal2
     - 5.0
     - 4.5 um outside the core, VDD inside, the two rings 2.0 um apart

Each rail is joined to the TopMetal1 of its own net by a via stack wherever the two cross, and the stripes of both layers are joined where they cross. The ring needs a core of at least 100 um each way and takes 16.5 um outside it, so the flow refuses a smaller core and keeps a margin of 20 um or more.

A stack puts pads on Metal2 to Metal5 over its rail, where the library cells carry their own Metal2 and Metal3, and pdngen does not read cell metal. After detailed placement the flow therefore takes out every stack within the clearance that doc/template.rst gives for library cells, and stops if a rail is left with no stack. The rails run on to the ring, which is outside the core, so every rail keeps at least its two stacks under the ring wherever the cells are placed. In the run below 23 stacks were taken out. The kit cells keep the stacks over their rails, as in the kit's own flow, and the antenna diodes are placed after the stacks are taken out and move no cell. Keeping the cells out of a band under each stripe was ruled out while adi_tff_x1 was drawn as eighteen parts, 72.96 um wide, more than the 67.2 um that a pair of stripes leaves to the next pair. The flat drawing is 41.28 um wide, and the stack rule is kept, since it leaves the placer the whole core.

Cell views
----------

The router reads the committed LEF of each library cell (lef/), the view that the cell build writes (doc/template.rst): each signal pin is its longest Metal2 column on a track with the Metal2 joined to it, each supply pin its rails with the Metal1 joined to them, and the rest of the cell's metal is obstruction, rectangle by rectangle. Routing ends on that column, which the cell joins to the rest of the net. With ports of whole nets, pin access on adi_tff_x1 ran for over ten minutes. The Metal1 obstructions take most of the pin access time below: in runs at the same time, the block took 46 to 49 s of pin access with this view and 14 to 15 s with the Metal1 obstruction as one rectangle over the outline or with no Metal1 obstruction, and it routed the same. block/gds.py reads the same LEF to place the cells' GDS.

The flow calls no resizer and inserts no buffer, tie cell or repeater, since a buffer on a power-clock or dual-rail net would turn an adiabatic edge into a conventional one. It stops if the database holds any instance other than the netlist's cells, the kit's fill cells and the antenna diodes.

Antennas
--------

The kit's technology LEF limits the cumulative ratio of metal area to gate area to 200 on Metal2 to Metal5 for a pin that sees no diffusion. A net driven by an output of a library cell or kit cell has diffusion on that pin, so the nets at risk are those driven by ports, such as the chain's head and tail pulses and resets, where the router may join a long run to a single small gate.

After detailed routing the flow runs ``check_antennas``. For each net over a ratio it places one sg13g2_antennanp on the free CoreSite place whose centre is nearest the centre of the first pin that the report names, on any row outside the spare row, without moving any cell. It then takes up the net's wires and routes the block again. The router keeps the wires of every other net, so only the new nets are routed, but pin access is run again for the whole block. For this second routing the global router is given Metal3 to Metal5 only, and the detailed router keeps Metal2 for pin access and short joins. The gate's Metal2 is then little more than its pin and the landing of a Via2, and the long vertical runs, such as the Metal2 from a port on the top or bottom edge, are joined to the gate and to the diode through Metal3 or above, where the diode's diffusion raises the required ratio. Without this, the router joined a diode beside the cell on Metal3 and left the Metal2 run to the gate unprotected. The repair is repeated up to three times, so a net carries at most three diodes. OpenROAD's ``repair_antennas`` is not used, because it puts diodes on every gate of a net over the ratio. In a trial of the flow with it after detailed routing, it put 33 diodes on CHAIN_RST_N for one pin over the ratio.

After the fill the flow writes ``check_antennas -verbose`` to build/block/antennas.txt, prints its count of nets over a ratio and stops if it is not zero. block/antennas.tcl then reads that report again as the last step of ``make block``. It pairs every ratio with the required ratio below it, counts a ratio above a nonzero required ratio, or a pair that OpenROAD marks VIOLATED, as an excess, and needs every net of the DEF in the report, since a report cut short at a net reads as clean. It prints the worst ratio against its limit and fails on an excess, an unread line, a missing net or a missing report.

In the run below the first routing left one pin over the ratio, and one diode on its net cleared it. The diode's pin is 1.08 fF at typ_1p20V_25C in the kit's Liberty (0.25 to 1.77 fF over the swing, 1.12 fF at slow_1p08V_125C) and leaks 4.32 pW at 1.2 V, about 3.6 pA. The table gives the cumulative ratios of build/block/antennas_1.txt and build/block/antennas.txt at the pin and compares the added capacitance with the net's routed wire (wiring report) and the Liberty capacitance of the pins it drives at typ_1p20V_25C.

.. list-table::
   :header-rows: 1

   * - Net
     - Pin over the ratio before repair
     - Ratio before repair (layer)
     - Ratio after repair (layer)
     - Pins driven
     - Wire and pins (fF)
     - Diode share
   * - T0
     - chain14/R2
     - 230.7 (Metal2), 243.2 (Metal3)
     - 4.1 (Metal2), 8.1 (Metal3)
     - chain13/N3, chain14/R2, chain15/N1
     - 16.1 and 3.7
     - 5.5%

The diode sits on the CoreSite row of R2, on the first free site to the right of chain14, and its pin is 5.6 um from R2. T0 is a tail pulse, whose loss rises with its capacitance, so the diode adds 5.5% to the load that its source drives. Which nets need a diode depends on the placement and on the cells beside the chain. An earlier netlist needed no diode, and another needed one each on CHAIN_RST_N, T0 and T1.

Wiring report
-------------

build/block/wires.txt gives the routed wire capacitance of every signal net, a line each with the net's name and its capacitance in fF, in order of name. The flow extracts it with OpenRCX (``extract_parasitics``) from the routed database, with the kit's nominal rules libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules, writes build/block/adi_block.spef and takes each net's total, its capacitance to ground and its coupling to other nets together. Coupling under 0.1 fF is counted as capacitance to ground. The figure holds the routed wires and vias only, and no pin or cell metal. A port's net includes its run to the pin at the die's edge, 20 um or more outside the core. The table gives the two counters' nets in the run below.

.. list-table::
   :header-rows: 1

   * - Net
     - fF
     - Net
     - fF
   * - KIT_CLK
     - 25.16
     - CK1, CK1_N, CK2, CK2_N
     - 7.72, 9.95, 14.01, 13.47
   * - KIT_RST_N
     - 18.15
     - COUNT_RST, COUNT_RST_N
     - 17.00, 18.98
   * - KIT_Q1 to KIT_Q4
     - 6.74, 10.14, 8.49, 5.50
     - Q1 to Q4
     - 9.91, 13.90, 7.95, 10.30
   * - kit_qn1 to kit_qn4
     - 3.30, 4.48, 2.90, 1.41
     - Q1_N to Q4_N
     - 11.28, 10.46, 12.76, 5.15
   * -
     -
     - QB1 to QB4
     - 4.96, 4.31, 2.62, 6.10
   * -
     -
     - QB1_N to QB4_N
     - 5.84, 8.98, 7.65, 8.11

Coupling is most of the total on the longer nets, 22.3 of the 25.2 fF on KIT_CLK and 73.6 of the 90.8 fF on CHAIN_RST_N. A lone 100 um Metal3 wire extracts at 8.65 fF with these rules, against 9.20 fF from the plate and edge capacitance of the kit's LEF, which tests/block.test checks.

Run
---

The figures were printed by ``/usr/bin/time -v make block`` on commit e20e4f4 (build/block/flow.log) and by ``signoff run signoff/adi.toml --only routed -j 1`` on its database and GDS, on a machine of eight cores that was running other jobs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - instances
     - 43 library cells, 4 kit cells, 1 antenna diode and 704 fill cells
   * - core area
     - 12802 um2
   * - utilisation
     - 33.9% of it cells other than fill
   * - signal wire
     - 8233 um (3920 on Metal2, 3442 on Metal3, 829 on Metal4, 40 on Metal5) and 857 vias
   * - via stacks taken out
     - 23
   * - detailed routing
     - 4 iterations, leaving 49, 15, 5 and 0 violations, and 1 iteration for the net with the diode, leaving 0
   * - antennas
     - one pin over the ratio after the first routing, none after the diode, and a worst cumulative ratio of 152.26 against 200 on FLATCH_D2_N at spare_flatch/D2_N on Metal2
   * - run time
     - 294 s wall and 289 s user CPU on one core for ``make block``, of which 94 s and 129 s were the two pin access passes
   * - run time of the routed check
     - 75 s wall
   * - DRC, kit deck
     - no violation
   * - LVS
     - 740 devices match

A second run with the same seed writes the same DEF, which tests/block.test checks. Before the antenna repair and the wiring report were added, ``make block`` with the kit counter took 117 s wall on the same loaded machine with one pin access pass, and the block of the adiabatic cells alone had taken 89 s, of which 75 s was pin access. The second pass of pin access is the cost of the antenna repair, and it is spent whenever a net is over a ratio after the first routing.

.. image:: block/adi_block.png
   :alt: the routed block, drawn from build/block/adi_block.gds

The picture was drawn from the block's GDS with the kit's layer properties by

::

   $PYTHON_EXE block/picture.py build/block/adi_block.gds doc/block/adi_block.png

Pattern bench
-------------

benches/block_waves.tcl simulates the routed block in ngspice and judges the two pattern lines. The netlist is that of the cells joined by the parasitics of the routed nets. Each cell is its RC netlist from ``signoff extract`` (under ``signoff run``, the netlist that signoff hands the bench). block/rcx.tcl reads build/block/adi_block.odb in OpenROAD, extracts the routed nets with OpenRCX and the kit's rules (libs.tech/librelane/openrcx, ihp-sg13g2.nom.magic.rules at the typical corner and ihp-sg13g2.max.magic.rules at the slow one), and writes the SPEF and the pins of every instance as the database holds them. adi::blocknet (tcl/blocknet.tcl) turns them into the bench's netlist, with each cell pin on its own node of the routed net, every resistor, every capacitor to ground and each coupling capacitor once. It stops if the capacitors of a net do not add up to the total that OpenRCX gives for it, or if the parasitics of a net miss one of its pins. VDD and VSS are ideal, as the grid is not extracted.

The block's GDS cannot go through signoff's extraction. ``signoff extract`` takes only the cells of the configuration and the kit's cells, and the routed check extracts the block's GDS for LVS with no capacitance. The block is not a cell of the configuration, and naming it as one would make it a library cell, judged on its own LEF, Liberty, arcs and Verilog model. The parasitics therefore come from OpenRCX. It extracts the routed wires alone, so the coupling between a routed wire and the metal inside a cell is not in the netlist.

The phases are the trapezoidal set with steps of 2 ns, as in the chain bench, and CHAIN_RST is released two steps before the first launch. The head and tail ports carry ideal pulses of the chain's shape for launches in steps 6 and 24, 18 steps apart, so that step 0 of the patterns falls in steps 12 and 30. The counter is held in reset, every other input pair is at logic 0, and PAT1, PAT1_N, PAT2 and PAT2_N each carry 10 fF. The run ends in step 48.

patterns_ok is 1 when every 50% crossing of PAT1, PAT1_N, PAT2 and PAT2_N from the start of the run lies in the step that its pattern gives for one of the two launches, from k times 2 ns to k+1 times 2 ns, runs in the pattern's direction (the complement rail the other way) and is the only crossing in that step, and when every edge of the patterns has its crossing. Otherwise it is 0, and the bench prints each fault and every crossing that it saw. The judgement is adi::pattern::check (tcl/pattern.tcl). latest_crossing_in_step is the largest fraction of its step at which any crossing happened, and simulation_s the time of the ngspice run.

ngspice runs on one thread with KLU, at reltol 1e-3 and a largest time step of 400 ps, a fifth of a step. At the typical corner, ``tclsh benches/block_waves.tcl -fine typ_1p20V_25C`` with half that time step moved no crossing of the same run without ``-fine`` by more than 5.6 ps and took as long, 161 s against 163 s, because the error control sets most of the time points. KLU meets a singular matrix in the first operating point of the routed block, which gmin stepping then solves, so every node has a shunt of 1e12 ohm to ground, the conductance that ngspice's gmin puts across each junction. ``tclsh benches/block_waves.tcl -cells CORNER`` joins the cells by ideal wires as block/adi_block.v connects them, which is the schematic-level run.

The figures below were printed by the bench in ``signoff run signoff/adi.toml --only routed,spec -j 2 --out build/signoff/patterns``, which judged block_patterns met at both corners. The run time is the wall time of the whole bench, extraction included, beside one other bench on a loaded machine of eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - patterns_ok
     - 1
     - 1
   * - latest_crossing_in_step
     - 0.699
     - 0.808
   * - simulation_s
     - 130.2
     - 123.5
   * - bench run time
     - 132 s
     - 125 s

The schematic-level runs, ``tclsh benches/block_waves.tcl -cells CORNER`` by hand, also printed patterns_ok 1 at both corners. The table gives where in its step each crossing fell, as a fraction of the step, in those runs and in the waveforms of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Wiring
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - cells joined by ideal wires
     - 0.550 to 0.560
     - 0.589 to 0.606
   * - routed block
     - 0.624 to 0.699
     - 0.712 to 0.808

The routed wiring delays the lines by up to 0.14 of a step (0.28 ns) at the typical corner and 0.20 of a step at the slow one. The crossing nearest the end of its step is 0.38 ns from it, at the slow corner.

Energy per count
----------------

The energy per count of the kit counter (kit1 to kit4, Netlist) is compared with that of the adiabatic counter as in Fig. 12 of the electroid paper (section IV), where the conventional counter runs at the lowest supply at which it still works at each rate. ``tclsh benches/kit_energy.tcl`` runs the comparison, and adi::kit (tcl/kit.tcl) writes and reads the kit counter's deck.

Kit counter deck
~~~~~~~~~~~~~~~~

The deck takes the flip-flop from the kit's SPICE netlist (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice) and the lv models of typ_1p20V_25C. The clock and the reset swing between 0 V and the supply of the run. KIT_CLK is an ideal source with a duty cycle of 50% and linear edges of 100 ps from 0 V to the supply, 60 ps from 20% to 80%. Count k rises k periods after the start, for k from 1 to 16. KIT_RST_N is at 0 V for the first quarter of a period and then rises over one edge. The outputs KIT_Q1 to KIT_Q4 carry no load but their wiring.

The word is read half an edge before each rise of KIT_CLK and once more a period after the last count, seventeen states from 0000 through 1111 and back to 0000. A bit is 1 where Q lies above half the supply. The counter counts when each state is one step up from the one before and all sixteen states occur (adi::counter::order).

The energy per count is the energy balance of every source (VDD, VSS, KIT_CLK and KIT_RST_N), the integral of V times I from the first sample to the last, divided by sixteen. Both ends hold 0000 with KIT_CLK at 0 V, so the energy stored in the counter is the same at both. The clock source is counted. Being ideal, it takes back on each fall the charge that it gave to the CLK pin of kit1 and the wiring of KIT_CLK on the rise, so its share stays between 1.3 and 2.3 fJ a count at 1.2 V. A driver of KIT_CLK would spend C V^2 of that net in each count, 19 fJ with the block's wiring at 1.2 V, and that is not counted, just as the clock generator of the adiabatic counter is not.

The deck runs with Gear integration, reltol 1e-3 and a largest step of a fiftieth of a period. With the trapezoidal rule at 1 MHz and 1.2 V without wiring, a quiet quarter of a period took -11 fJ from the supplies, and the energy per count came out 7% low. With Gear it was within 0.3% of the trapezoidal rule at a tenth of the step and the same to four digits as the trapezoidal rule with reltol 1e-4. At 1 MHz with the block's wiring, a tenth of the step lowered the clock's share from 2.25 to 1.99 fJ and the energy per count by 0.2%. A run takes 10 to 40 s of one core.

Lowest supply
~~~~~~~~~~~~~

adi::kit::lowest searches a grid of 10 mV from 1.20 V down to 0.10 V. It runs both ends first, and the comparison stops if the counter fails at 1.20 V or counts at 0.10 V. It then halves the span between the lowest supply that counted and the highest that failed until the two lie one step apart. That takes at most seven runs more, so a rate takes at most nine runs. The search takes it that the counter counts at every supply above one at which it counts, which is not checked. The energy at the lowest supply is that of the run at that supply.

Wiring
~~~~~~

With wiring, each net of each counter carries its routed wire capacitance from build/block/wires.txt (Wiring report) as one capacitor to ground, and the wire resistance is ignored. The nets of the adiabatic counter are CK1, CK1_N, CK2, CK2_N, Q1 to Q4, Q1_N to Q4_N, QB1 to QB4, QB1_N to QB4_N, COUNT_RST and COUNT_RST_N. The table gives the wiring of the run below.

.. list-table::
   :header-rows: 1

   * - Nets
     - Wire capacitance (fF)
   * - KIT_CLK, KIT_RST_N
     - 10.226, 13.029
   * - KIT_Q1 to KIT_Q4
     - 8.890, 13.048, 13.813, 9.601
   * - kit_qn1 to kit_qn4
     - 9.026, 7.836, 3.507, 3.848
   * - CK1, CK1_N, CK2, CK2_N
     - 13.655, 8.956, 4.891, 12.091
   * - Q1 to Q4
     - 23.049, 8.829, 7.161, 4.463
   * - Q1_N to Q4_N
     - 20.550, 7.599, 8.271, 4.611
   * - QB1 to QB4
     - 1.709, 2.129, 1.163, 4.374
   * - QB1_N to QB4_N
     - 1.876, 4.239, 2.538, 4.738
   * - COUNT_RST, COUNT_RST_N
     - 12.664, 18.592

Adiabatic counter
~~~~~~~~~~~~~~~~~

The adiabatic counter is written by the deck writer of counter_energy (doc/counter.rst) at 1.2 V and typ_1p20V_25C, plain with four adi_tff_x1 and tapered with adi_tff_x2 first as in the block. A count takes eight edges, so edges of T ns count at 1000/(8T) MHz, from 125 MHz at 1 ns to 7.8125 MHz at 16 ns. Edges of 32, 64 and 125 ns, down to 1 MHz, are added beyond counter_energy's grid so that the crossover falls between runs. The largest step is one edge on the grid, as in counter_energy, and 4 ns on the longer edges. At 125 ns edges the tapered counter without wiring lost 6.41, 4.70, 4.47 and 4.38 fJ a count at steps of one edge and of an eighth, a sixteenth and a thirty-second of an edge.

Results
~~~~~~~

The figures were printed by ``tclsh benches/kit_energy.tcl -jobs 2 -out build/kit_energy_run2/figures.txt`` at commit e5dd8df, after ``make block`` at the same commit, in 2858 s wall and 5603 s of CPU on two cores of a host shared with other jobs. Without wiring the adiabatic figures are those of doc/counter.rst to the last digit.

.. list-table:: Kit counter, energy per count (fJ) and the lowest supply (mV)
   :header-rows: 1

   * - Rate (MHz)
     - 1.2 V
     - 1.2 V, wiring
     - Lowest supply
     - Lowest supply, wiring
   * - 1
     - 99.98
     - 126.35
     - 7.59 at 340
     - 9.68 at 340
   * - 7.8125
     - 97.74
     - 123.95
     - 11.97 at 430
     - 15.28 at 430
   * - 10
     - 97.66
     - 123.80
     - 12.54 at 440
     - 15.97 at 440
   * - 15.625
     - 97.53
     - 123.70
     - 13.71 at 460
     - 18.29 at 470
   * - 31.25
     - 97.26
     - 123.28
     - 16.25 at 500
     - 21.55 at 510
   * - 62.5
     - 97.13
     - 122.90
     - 19.77 at 550
     - 26.07 at 560
   * - 100
     - 97.05
     - 122.76
     - 21.97 at 580
     - 30.00 at 600
   * - 125
     - 97.02
     - 122.72
     - 24.43 at 610
     - 32.04 at 620
   * - 500
     - 96.88
     - 122.47
     - 44.61 at 820
     - 63.79 at 870

.. list-table:: Adiabatic counter at 1.2 V, energy per count (fJ)
   :header-rows: 1

   * - Edge (ns)
     - Rate (MHz)
     - Plain
     - Plain, wiring
     - Tapered
     - Tapered, wiring
   * - 1
     - 125
     - 142.33
     - 179.98
     - 124.05
     - 155.37
   * - 2
     - 62.5
     - 102.80
     - 133.53
     - 84.45
     - 108.22
   * - 4
     - 31.25
     - 67.54
     - 90.50
     - 52.60
     - 69.17
   * - 8
     - 15.625
     - 39.89
     - 55.29
     - 29.94
     - 40.34
   * - 16
     - 7.8125
     - 22.03
     - 30.94
     - 16.38
     - 22.14
   * - 32
     - 3.90625
     - 11.91
     - 16.65
     - 8.89
     - 11.90
   * - 64
     - 1.953125
     - 6.78
     - 9.19
     - 5.36
     - 6.83
   * - 125
     - 1
     - 5.01
     - 6.25
     - 4.40
     - 5.14

.. figure:: block/energy.svg

   Energy per count against count rate, made by ``tclsh benches/kit_plot.tcl doc/block/energy.svg build/kit_energy_run2/figures.txt`` from the run above.

With the block's wiring, the kit counter at its lowest supply and the tapered adiabatic counter cross at 4.5 MHz, an edge of about 28 ns. The plain adiabatic counter crosses at 2.7 MHz. Without wiring the crossovers are at 4.9 MHz (tapered) and 3.0 MHz (plain). Below these rates the adiabatic counter loses less, and above them the kit counter at its lowest supply does, as in Fig. 12 of the electroid paper, where the crossover lies near 1 MHz. Against the kit counter held at 1.2 V, the adiabatic counter loses less up to 80 MHz (tapered) and 54 MHz (plain) with wiring, and up to 80 and 57 MHz without. The crossovers are read by kit_plot.tcl on straight lines between the runs on logarithmic axes.

The wiring adds about a quarter to the kit counter at 1.2 V (97.05 to 122.76 fJ at 100 MHz). The C V^2 of KIT_Q1 to KIT_Q4, whose only load is their wire, makes 14 fJ of that and the wiring of kit_qn1 to kit_qn4 10 fJ. The wiring adds 25 to 26% to the adiabatic counter at 1 ns edges and 35 to 40% at 16 ns, where the ladder loss of doc/counter.rst grows with the square of the capacitance that each switch carries. The lowest supply of the kit counter rises from 340 mV at 1 MHz to 820 mV at 500 MHz without wiring, and by up to 50 mV with it.

Neither counter's figure includes the loss of the clock generator that would make its clocks, the six-phase chain and selectors for the adiabatic counter or a kit buffer on KIT_CLK for the kit counter.

Second source
~~~~~~~~~~~~~

adi::kit::hand sums the energy per count from the kit's Liberty at typ_1p20V_25C. Each toggle of a stage costs the internal_power energy of its Q arc from CLK, of the CLK fall in the state after the toggle and of the move of D while CLK is high, each read at the slew of the net that drives the pin. The kit's output tables grow by about V^2/2 a unit of load, so they include half of the load's C V^2, and they are read at zero load. Each net that moves then adds C V^2 a rise and fall of its pin and wire capacitance, except KIT_CLK, whose ideal source takes the charge back. Leakage adds cell_leakage_power over a count.

The Q_N arc is left out of the sum. The kit's tables give 30 fJ for a toggling edge on the arc of Q and again on the arc of Q_N, while a single flop in toggle at 1.2 V and 10 ns periods spent 31 fJ in its rising clock edge, its clock source included. That deck was run once and is not kept in the project. The same flop spent 18.7 and 18.2 fJ in the clock falls after Q rose and fell, against 40.4 and 20.7 fJ in the tables, which puts the sum above the simulation.

At 1.2 V and 100 MHz with the block's wiring of commit e5dd8df, tests/kit.test read 122.76 fJ a count from the simulation against 144.41 fJ from the Liberty, 15% under it, and 199.67 fJ for a sum that takes the Q_N arcs as well. The test accepts 30%, which neither twice nor half the sum meets, nor the sum with the Q_N arcs.

Checks
~~~~~~

tests/kit.test covers the search, the reading of a run, the wire file, the deck and the second source. Only kit-hand-simulated runs a simulation, and the whole file takes about 20 s. The comparison itself is not run by CI.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - a counter that fails at 500 mV and counts at 510 mV, the run at 500 mV last
     - 510 mV
   * - a counter that fails at 490 mV and counts at 500 mV, the run at 500 mV last
     - 500 mV
   * - a counter that counts from 110 mV, or only at 1200 mV
     - 110 mV, 1200 mV, in eight and nine runs
   * - a counter that fails at 1200 mV or counts at 100 mV, a probe that gives neither 1 nor 0, bounds off the grid
     - fail
   * - Q at 50.1% and 49.9% of the supply
     - read 1 and 0
   * - a run that skips a state
     - does not count
   * - an output without the clock's energy, a garbled energy, no waveform file, a garbled waveform file, a sample past the last row
     - fail
   * - a wire file without a net of the counter, with a garbled line or a net twice, or no wire file
     - fail
   * - deck wiring, window, a load on a node outside the counter, a period under four edges
     - as above, and the last two fail
   * - kit-hand-simulated, kit-hand-double, kit-hand-half, kit-hand-both-arcs
     - the simulation within 30% of the Liberty sum, and not of twice or half the sum or of the sum with the Q_N arcs

Tests
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Shows
   * - block-lef-missing, block-kit-missing
     - a missing library or kit LEF stops the flow with its path
   * - block-cell-unknown
     - a netlist cell with no LEF stops the flow with its name
   * - block-core-small
     - a core under 100 um stops the flow
   * - block-band-runs, -hazard, -apart, -fed
     - an adi_sr6_x1 fixed across both stripes of a pair (tests/cases/block_band.tcl) loses the three stacks on its rails, no supply pad comes within the clearance of its outline, and every rail keeps a stack
   * - block-abstract-CELL-pins, -rails, -metal, -touch, -built
     - each committed LEF has one piece of Metal2 on a track for each signal pin and the rails with the Metal1 joined to them for each supply pin, keeps every shape of the whole-net view of the build (build/lef/whole) once as PIN or OBS with no obstruction over the outline and none touching a port, and is what ``adi::lef::abstract`` makes of that view
   * - block-gds-outlines
     - each library cell of the block's GDS sits on its outline in the DEF
   * - block-netlist-cells, -chain, -counter, -patterns, -kit
     - the netlist holds every row cell of the library and wires the chain, the counter, the pattern lines and the kit counter as above
   * - block-def-cells
     - the routed block holds the netlist's cells, kit fill cells and antenna diodes, and nothing else
   * - block-antennas
     - the block's antenna report has no ratio over its limit
   * - block-antennas-limit, -order, -past, -marked
     - on a report of three nets (tests/cases/block_antennas.txt), a ratio at its limit passes, the worst ratio is found whichever net holds it, a ratio 0.01 over its limit fails, and so does a pair that OpenROAD marks VIOLATED
   * - block-antennas-garbled, -short, -missing
     - a garbled ratio, a report that leaves out a net of the DEF and a missing report each stop the check
   * - block-wires-nets
     - the wiring report gives every net of both counters
   * - block-wires-hand
     - a lone 100 um Metal3 wire (tests/cases/block_wire.def) extracts within 15% of its plate and edge capacitance from the kit's LEF, 9.20 fF
   * - block-wires-unit, -garbled, -no-unit, -missing
     - the report follows the SPEF's capacitance unit, and a garbled net total, a missing unit line and a missing SPEF each stop it
   * - block-def-repeat
     - a second run writes the same DEF
   * - pattern-edges-*
     - the steps of both patterns, and a pattern with a stray character, two rises in a row, a change of level with no edge or no character fails
   * - pattern-judge-*
     - crossings in their steps pass, also just inside a step's end, and a crossing just after or just before its step, one in the wrong direction, a glitch, a second crossing in an edge's step, a missing crossing and a rail that never moves each give a fault
   * - pattern-check-*
     - waveform files of both lines and their complements, in which a late rise, line 2 carrying the wrong pattern and a second launch that never comes give faults, and a garbled number, a short row, a missing file and a waveform that ends too soon fail
   * - blocknet-spef-*
     - a small SPEF gives each pin its node, capacitors in farads and each coupling capacitor once, and a net whose capacitors miss its total, a resistor with no value, a missing unit and a missing file fail
   * - blocknet-deck-*, -connectivity-*, -verilog-*, -subckts
     - the netlist puts each instance on its pin nodes and leaves fill cells out, a pin that the parasitics miss, a cell with no netlist, a cut line of the database's pins and a port with no direction fail
