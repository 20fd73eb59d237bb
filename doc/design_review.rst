Design review
=============

This table holds the thirteen findings of the design review of the plan and the two cases of a second review of it. Each row gives the failing case, its severity, the fix taken and the test or run that covers it. The rows of the flip-flop, the routed block, the sizing loop and the locked rows follow in tables of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With h_n = h_p = 0.34 um, the Metal1 of a PMOS gate head that faces the VDD rail comes within 0.07 um of the rail, and M1.b asks for 0.18 um. The kit DRC deck flags it.
     - high
     - The PMOS heads face the ntap outer leg and the PMOS fingers start at 2.53 + h_n, so no head faces a rail. The band budget h_n + h_p <= 0.68 um is kept.
     - The ``signoff`` DRC passes on adi_esw_x1 and adi_hsw0_x1. ``tests/placement.test`` checks that the rails are 0.44 um wide at y = 0, 3.78 and 7.56 um.
   * - 2
     - A sine reference of pi^2/8 times the linear one ignores that R(v) of an lv transmission gate is about ten times higher at mid-swing, where a sine ramp is fastest. Simulated sine to linear ratios came out at 1.40 (tt) and 1.42 (ss) instead of 1.234.
     - high
     - The sine reference is :math:`(\pi/T)\int R\,C^2\sqrt{v(V-v)}\,dv`. The factor pi^2/8 is kept only for the hand check on a constant resistor.
     - Spec row esw_sine_error of the esw_energy bench, which passes at both corners (9.55% typical, 14.17% slow, on the RC netlist). ``tests/energy.test`` checks the integral on a constant resistor against pi^2/8 times the linear hand value.
   * - 3
     - V_T/V_DD of the lv devices at 1.2 V is 0.38 to 0.49 rather than 0.25. Under sine drive adi_tgsel_x2 therefore loses 3.7 to 4.8 times as much as a fully-on gate at every gamma, so the unfaulted cell fails a limit of 2.5 and the planted fault has no passing row to break.
     - high
     - The chain and the selectors run on trapezoidal six-phase clocks, which hold both gates fully on through each edge. The trapezoidal ratio tgsel_energy_ratio is the binding row, and tgsel_sine_ratio is a stretch row beside the paper's 1.8. The bench window takes in the neighbouring edges of the phase, so exchanged controls raise the ratio.
     - The tgsel_energy bench of ``signoff run signoff/adi.toml --only spec`` gives fullon_ratio 1.041 (typical) and 1.026 (slow) on trapezoidal phases, swing_pct 100.8 and 100.9, and the stretch figure sine_fullon_ratio 4.07 and 3.12 (doc/chain.rst, Selector bench). The planted fault tgsel_controls_exchanged (tests/faults/tgsel_controls_exchanged.patch) exchanges the leading and lagging pulses between the nFETs and pFETs, and in the faults check of ``signoff run signoff/adi.toml --only faults`` the faulted copy printed fullon_ratio 4.17 (typical) and 2.15 (slow), so tgsel_energy_ratio failed with it.
   * - 4
     - In a ring whose neighbours are all idle, P1 stays at 0 and P3_N at VDD, so no switch closes and every latch keeps its stage at 0. A line started only at its head stalls at its tail, because its last stages never receive s(i+1) to s(i+3).
     - high
     - The chain is a line. The bench or a trigger drives its head and tail ports, and the block brings them out as block ports.
     - The sr6_chain bench drives a line of eight stages from head and tail ports and passes sr6_pulse_order at both corners. The block_waves bench drives the sixteen stages of the routed block from its head and tail ports through two launches, and in ``signoff run signoff/adi.toml --only routed,spec -j 2`` it met block_patterns at both corners (doc/block.rst, Pattern bench).
   * - 5
     - If both rails share the nFET gate P1 and the pFET gate P3_N, the pFET on the S_N rail closes near -120 degrees with about 0.8 V across it and ties the latch to PHA_N. The nFET of the falling switch on S_N also closes while the rising switch still conducts. The Y_N rail of adi_tgsel_x2 fails in the same way.
     - high
     - The complement rail is driven by the mirrored controls. adi_sr6_x1 gains P1_N, P3, N1_N and N3 and has 20 ports, and adi_tgsel_x2 gains CN_N and CP.
     - adi_sr6_x1 takes the mirrored controls through its two adi_tgsel_x2 selectors, and the sr6_chain bench shows S and S_N in order at both corners. adi_tgsel_x2 is a library cell with CN_N and CP, and its schematic, layout and the LVS of ``signoff run`` agree on them. The tgsel_energy bench drives both rails and takes the least swing of Y and Y_N, 100.8% (typical) and 100.9% (slow), at a loss per selected edge within 4.1% of the cells held on.
   * - 6
     - A floating latch with one release input, on a line whose rise and fall are 240 degrees apart, is released for one edge and holds the line against the other. Current then flows from VDD into the power-clock. A second latch on the same line would fight the first edge.
     - high
     - adi_flatch_x1 has two release inputs, D1 and D2, in series in both the footer and the header, which makes eight FETs.
     - The flatch_hold bench passes flatch_hold and flatch_release at both corners; with neither input released the same edge costs 3 to 7 times the loss, which the bench prints as held_ratio. In the block, pat1_hold is released by s7 and s11 for the two edges of line 1, and line 2, whose four edges no pair of pulses can release, has its latch released by an internal line built like line 1. The block_waves bench met block_patterns at both corners in ``signoff run signoff/adi.toml --only routed,spec -j 2`` (doc/block.rst, Pattern lines and Pattern bench).
   * - 7
     - On sine edges of 180 degrees, the four edges of ``\00/11\00/11`` use up the 720 degrees of a twelve-stage revolution and leave no flat part. No mapping from characters to slots was given, and ``000/111\00000`` has 13 characters.
     - high
     - One character is one step of the trapezoidal six-phase clocks. Pattern one rises in step 3 and falls in step 7 by taking the rise of PH3 and the fall of PH4, with the hand-over in step 5. Pattern two is PH3 itself for two cycles.
     - The block_waves bench on the routed block. Every 50% crossing of both lines and their complements lies in the step that its pattern gives, counted from the rise of s(6), and no other crossing happens, at both corners in ``signoff run signoff/adi.toml --only routed,spec -j 2`` (doc/block.rst, Pattern bench).
   * - 8
     - Loss taken as (V(in) - V(out)) times a pin current also counts the charge of the cell's own capacitance on that side, about 0.76 fF at W = 0.34 um. It reads 27% high from the input pin and 28% low from the output pin against the source balance of 6.81 aJ at 2 fF and 16 ns. The balance resolves 0.25% at reltol 1e-6, so the reason given for rejecting it did not hold.
     - high
     - Loss is the energy balance of every source over whole cycles at reltol 1e-6, and each edge is given half a cycle's loss.
     - The esw_energy bench measures loss this way. ``tests/energy.test`` runs the same cycle balance on an ideal 10 kOhm and 10 fF in ngspice and meets the exact RC loss within 2%.
   * - 9
     - R(v) runs from 2.2 kOhm at the rails to 22.7 kOhm at mid-swing. With RC taken from the rail value, 20 RC is 0.43 ns, where E T is 27% below its slow value, and the hand check is off by a factor of 0.4 to 5 depending on where R is read.
     - medium
     - The proof's ramp times run from 20 to 500 R_avg C, with R_avg the swing average of R(v). The hand check uses R_avg as well.
     - The esw_energy bench runs from 20 to 500 R_avg C_avg, and ``tests/energy.test`` checks the constant-resistor integrals. ``tests/delay.test`` compares the slowest A to Y delay with the RC lag through R(V/2). The same check through R_avg lands at half the table's delay, as this finding predicts for a single R, and stands as a listed miss in ``tests/misses``.
   * - 10
     - When each point's ramps are scaled to its own RC, E = C V^2 / k ranks the points by capacitance alone. The smallest device and gamma 0.5 then win, although they dissipate more at any fixed ramp time.
     - medium
     - Every point and corner shares one absolute ramp grid, 0.25 to 16 ns in factors of two, and energy is compared at 2 ns.
     - ``tests/loop.test`` (loop-absolute-ramp, loop-scaled-ramp) measures the loop's x1 and x2 points at the typical corner. At 2 ns x2 loses 278 aJ and x1 447 aJ, while at 40 R_avg C of each point (1.17 and 2.25 ns) the integral gives x1 405 aJ and x2 478 aJ, the order this case warns of. The sweep (doc/loop.rst) uses the one grid for every point and corner.
   * - 11
     - ``signoff extract --out`` defaults to build/signoff/NAME and empties that folder first, so a second loop worker deletes the extraction folder of the first while it runs.
     - medium
     - Each point passes its own ``--out`` and ``--to``, both inside the point's run folder.
     - ``tests/loop.test`` (loop-extract-parallel, loop-extract-intact) extracts two records at once, each into its own folder, and finds both report folders and netlists intact at the end. Every point of ``make loop`` passes ``--out`` and ``--to`` inside its own folder.
   * - 12
     - Gamma 3 with equal finger counts gives h_n = 0.17 um and h_p = 0.51 um. That fits the 0.68 um budget but breaks Gat.d and Cnt.e against the inner leg. Fingers must be 0.30 to 0.38 um wide, so width alone only reaches gamma 0.79 to 1.27.
     - medium
     - The record procedures choose the pFET finger count, refuse any finger outside 0.30 to 0.38 um and name the band in the message.
     - ``tests/record.test`` covers finger widths just inside and just past 0.30 and 0.38 um, a record one 10 nm finger step over the band budget, half steps snapped up as the kit's generator draws them, the x4 record of the sweep whose 0.365 um pFET fingers failed LVS, the pFET finger counts at gamma 0.5 and 3, and records refused for a missing key, a non-numeric value or a negative width. ``tests/switch.test`` (switch-x4-lvs) runs the ``signoff`` LVS on that record as drawn by the switch generator. ``tests/loop.test`` (loop-refused-row, loop-refused-nmos) shows a pFET width that fits no finger count and nFET fingers of 0.385 um, drawn 0.39 um, as failed points whose reason names the band and the width. ``make loop-ends`` runs the ``signoff`` DRC and LVS on the sweep's end points, gamma 0.5 and 3 at nFET fingers of 0.34 and 0.30 um, and all four pass.
   * - 13
     - The generator draws the poly heads of a multi-finger device 0.21 um apart on a 0.51 um pitch, well under the template's gate spacing of 0.36 um.
     - medium
     - ``adi::device`` joins the heads of one device with a single poly bar, which starts 0.07 um from the diffusion.
     - The ``signoff`` DRC and LVS pass on adi_esw_x1, whose devices have two nFET and two pFET fingers each. ``tests/placement.test`` measures every GatPoly space and notch in each built cell at 0.36 um or more.
   * - 14
     - The six-phase chain has no reset. A latch that powers up at 1 is never cleared, and its pulse drives the neighbouring stages against their latches although nothing was launched.
     - high
     - adi_sr6_x1 has a half switch to logic 0 on S and S_N, driven by RST, which is on while VDD rises and until the phases run.
     - The sr6_chain bench starts two runs from every latch at 1. Without the reset the idle chain pulses with no launch, and with it the chain stays idle and then pulses in order, at both corners.
   * - 15
     - A pulse launched at the head ports in every six-step cycle shorts two phases through S. The next pulse turns on the pFET of the rising switch while S is still at 1 and PHA falls, and the pFET of the falling switch is still on from PHB at 1. Launches 12 steps apart do not have this fault.
     - high
     - Launches at the head ports are at least 12 steps apart, as the cell list (Six-phase chain) states.
     - The sr6_chain bench launches two pulses 12 steps apart and passes. A launch in every cycle keeps the pulses in order but costs 11 to 35 times the loss per pulse, which shows the short the case describes.

Flip-flop
---------

The first two rows carry the numbers of the review of the flip-flop, block and loop work. The other three are the cases found in the schematic simulation of the flip-flop before it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The yield-sample budget of 15 s of one core was checked on a schematic stand-in of the counter. The drawn cell adds its reset and the RC netlist adds nodes.
     - high
     - The four-stage counter is timed on the netlist of ``signoff extract`` for the drawn adi_tff_x1, and a time over budget stands in signoff/pending.
     - A four-stage ripple counter of the drawn cell, 0.5 ns edges, 16 counts, reltol 1e-3, took 22 s of one core at a 0.2 ns step and 48 s at a 0.05 ns step, and counted down from 15 to 0 on Q4..Q1 in both. The row of counter_yield in signoff/pending says so.
   * - 18
     - A reset released only while CK1 = 0 and CK2 = 1 can never be released in stages 2 to 4 of a counter, which see CK1 = CK2 = 0 after a common reset.
     - medium
     - RST is asserted with the clocks held and CK1 = 0 for at least 16 edge times, and released before they resume, with CK2 at either level.
     - The tff_toggle bench releases RST once with CK2 at 1 and once at 0 (reset_high_ok, reset_low_ok), and both count at both corners.
   * - a
     - The cell has no power-up state. From its operating point it settles with Q = Q_N and QB = QB_N near mid-supply, fights from CK1 to CK1_N and from VDD to VSS, and never toggles.
     - high
     - Half switches to logic 0 on Q and QB, on RST and RST_N, at twice the width of H1 to H8. At the same width the reset loses to H1 and H3 in the stuck state.
     - Every run of the tff_toggle bench starts from the stuck operating point at full supply and counts after the reset. The bench's two reset runs on the schematic netlist with 2 fF a node gave reset_high_ok and reset_low_ok of 0 at both corners with 0.34 um reset devices, and 1 with 0.68 um devices.
   * - b
     - The count direction is not stated. With CK2 lagging CK1, a ripple counter counts down on Q4..Q1 and up on the complement rails, and with CK2 leading everything runs backwards.
     - medium
     - The cell list (Toggle flip-flop) states the direction, and the Liberty view carries arcs for both.
     - count_ok and reverse_ok of the tff_toggle bench, the logic check's vectors, which run the cell forward and backward, and the four-stage counter of row 16.
   * - c
     - With CK1 and CK2 exchanged the cell neither stops nor fights. It runs backwards at the same energy, and a counter of such cells visits all 16 states in a scrambled order.
     - high
     - tff_count checks that every move of Q lies within a rising edge of CK1 and every move of QB within a falling edge, and that Q leads QB by a quarter output period.
     - The planted fault tff_clocks_exchanged (tests/faults/tff_clocks_exchanged.patch), which the faults check of ``signoff run`` applies to a copy and runs against tff_count. With it count_ok was 0 at both corners. On the schematic netlist the exchange left the loss at 8.336 fJ against 8.335.

Routed block
------------

Row 17 carries the number of the review of the flip-flop, block and loop work and row 23 that of the review of the counter, loop, cell and block work. Rows d and e are cases met while the block was built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Kit decap cells in the via bands under the power stripes break M1.b in the kit's DRC deck. The kit's core ring needs a core of 100 um or more and takes 16.5 um outside it.
     - medium
     - The block flow fills with sg13g2_fill_1, _2, _4 and _8 only and places no decap cell. It refuses a core under 100 um either way and keeps 20.16 um and 22.68 um between core and die.
     - ``tests/block.test``: block-def-cells finds only the netlist's cells and kit fill cells in the routed block, and block-core-small stops the flow on a core of 99.84 um. signoff's routed check finds no violation in the kit's DRC deck on the block.
   * - d
     - A via stack from a Metal1 rail to a TopMetal1 stripe puts pads on Metal2 to Metal5 over the rail, across the Metal2 and Metal3 that the library cells carry over their middle rail and near their outer rails. pdngen reads no cell metal and the router does not report a short between fixed shapes. On the block with the kit's grid and no rule, LVS found COUNT_RST_N shorted to VDD and the kit's deck found five M2.b violations.
     - high
     - After detailed placement the block flow takes out every stack within 0.24 um of a library cell's outline and runs the rails on to the core ring, so that each rail keeps stacks outside the core (doc/template.rst, Blocks). Bands kept free of cells under the stripes would have left 67.2 um, less than the 72.96 um of the first adi_tff_x1 drawing.
     - ``tests/block.test``: in block-band-runs, -hazard, -apart and -fed, an adi_sr6_x1 fixed across a pair of stripes loses its three stacks, no supply pad comes within 0.24 um of it and every rail keeps a stack. signoff's routed check passes DRC and LVS (512 devices) on the block, from which 20 stacks were taken out.
   * - e
     - A buffer, a resized cell or a tie cell on a power-clock or dual-rail net turns an adiabatic edge into a conventional one.
     - high
     - The block flow runs no resizer, buffering or tie insertion and stops if the database holds an instance that is neither a netlist cell of its own master nor a kit fill cell.
     - ``tests/block.test`` (block-def-cells) on the routed block, and the LVS of signoff's routed check, where the 512 devices of the netlist's cells match.
   * - 23
     - A hand check of the kit counter as alpha C V^2 f of its pin and net capacitance leaves out the internal energy of sg13g2_dfrbp_1, about 30 fJ for each clock edge that toggles it against about 4 fJ of C V^2 on its clock pin, so a correct simulation reads several times the hand figure. The kit counter's rates also missed every rate of the adiabatic counter's edge grid.
     - medium
     - The second source sums the kit's Liberty internal_power energy of every transition in a count and C V^2 of the pin and routed net capacitance that moves (doc/block.rst, Energy per count). The kit counter runs at 1000/(8T) MHz for T of 1 to 16 ns as well as at 1, 10, 100 and 500 MHz.
     - ``tests/kit.test`` (kit-hand-simulated, kit-hand-double, kit-hand-half, kit-hand-both-arcs) simulates the kit counter at 1.2 V and 100 MHz with the block's wiring and finds it within 30% of the Liberty sum, a band that neither twice nor half the sum meets. The kit's tables put the whole internal energy of a toggling edge on both Q and Q_N, and the sum that takes both falls outside the band.

Sizing loop
-----------

Rows f and g are the loop's cases of the review of the flip-flop, block and loop work, numbered 14 and 15 there. They are lettered here because the first table already uses those numbers. Rows h and i are the gate-drive measure and the operating point of the loop, which the description of the loop with gate drive named.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - f
     - With only ``--out`` and ``--to`` moved, ``signoff extract`` still reads build/gds/adi_esw_x1.gds and cdl/adi_esw_x1.cdl. Every point then gets the library cell's R, C, loss and delay, only the area differs, and the Pareto set is the smallest cell. Copying each point's GDS into build/gds lets parallel workers overwrite each other.
     - high
     - The layout, abstract and schematic paths of adi_esw_x1 in signoff/adi.toml carry the variable root, which ``-D root=build/loop/POINT`` moves into the point's folder. A point checks that its netlist holds the finger counts and widths of its record before it simulates.
     - ``tests/loop.test`` (loop-extract-own, loop-extract-differ, loop-extract-other). The x1 and x2 records give netlists of four nFET and four pFET fingers against eight and ten, and the x1 netlist fails the check of the x2 record. Without the variable, ``signoff extract`` refuses ``-D root`` and these tests fail.
   * - g
     - A worker that is killed or lost writes neither a number nor a failed row, and a Pareto set built from the rows that exist hides it.
     - high
     - Each point writes its rows into its own folder and renames them into place whole. Gathering fails and names every point of the list that left no rows, rows of another point, or rows other than one a corner or one failed row.
     - ``tests/loop.test`` (loop-lost-worker, loop-lost-no-file, loop-garbled-rows, loop-corner-missing). Gathering two points of which one left no rows fails and names that point, and no points.csv is written.
   * - h
     - The loop held the gates of its points at DC, so a wider pFET cost no energy in the stage that drives its gate, although in this logic every gate is driven adiabatically by another switch. The loop's optimum gamma at 1.2 V was 3 at x1 and x2, the top of the sweep, against about 1.15 in the electroid paper (section II(a), Fig. 3), whose figure counts the gate drive.
     - high
     - Each point is also measured with C and C_N ramped through a driver switch of the same record, before A rises and after it has returned, counting every source of the driver and of the switch, on 10 fF and on a fan-out of one. The driver's output is held to the same settling limit as Y. The optimum gamma is reported for each measure and load beside 1.15 and is not judged.
     - ``tests/loop.test`` (loop-hand-gate-drive, loop-hand-gate-twice, loop-hand-gate-half): the loss with gate drive of the x1 point at 2 ns against the channel loss plus C_gate V^2 (R_driver C_gate / T) from the same point's figures, which twice or half the driver's share misses, and loop-gate-leak, in which a driver that leaves C_N short of its level fails the point. In the 1.2 V points of the sweep of doc/loop.rst (Results of the sweep) the optimum gamma with gate drive on 10 fF is 2, 1.5 and 1 at x1, x2 and x4 with eight fingers, against 3, 3 and 1.75 with the gates at DC.
   * - i
     - A Pareto set taken over all amplitudes lands at 1.5 V, where loss and delay are least for every record. 1.5 V is the largest drain-source voltage of the lv devices in the kit's model file, above their nominal 1.2 V, so a library drawn from that set would be sized at a supply it does not run at.
     - high
     - The Pareto set is taken for each amplitude. The library is sized at 1.2 V, and adi_esw_x2 and adi_esw_x4 are drawn from the points of the 1.2 V set nearest nFET widths of 1.36 and 2.72 um, the lesser loss with gate drive deciding between equally near points. The other amplitudes are the V_T/V_DD study.
     - ``tests/pareto.test`` (pareto-amplitude, pareto-amplitude-reversed, pareto-amplitude-across, pareto-amplitude-within, pareto-nearest-*), on points of 1.2 and 0.6 V mixed in one file. The faults check of ``signoff run`` catches pareto_inverted through pareto-amplitude. In the sweep of doc/loop.rst the picks are w1.36-g1.5-f4-s2-v1.2 and w2.72-g1-f8-s2-v1.2, which are the records of adi_esw_x2 and adi_esw_x4.

Counter and budgets
-------------------

The rows carry the numbers of the review of the counter, loop, cell and block work.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Two rows were added to the locked limits before their bench. A project copy that differs from the lock fails the lock check, and counter_order fails with no counter_energy bench, whichever work lands first. A pending row over a stretch row fails too, since nothing under it fails.
     - high
     - The lock was copied into the project first. A locked row stays in signoff/pending with its reason until its bench exists and meets it at both corners, as adi:spec:counter_order did until benches/counter_energy.tcl and adi_tff_x2 existed, and a stretch figure away from its limit or reference is the project's own plan:figure row (plan:figure:counter_energy_16ns, plan:figure:tgsel_sine_ratio).
     - The lock and spec checks of ``signoff run signoff/adi.toml`` in ``.ci/run``: lock passes on the copied file, and the spec check judges counter_order, tgsel_energy_ratio and tgsel_swing at both corners. When the tgsel_energy bench first met its two rows, the check failed their pending rows because nothing failed under them, and the rows were removed. The locked row block_patterns stayed pending as adi:spec:block_patterns until the block_waves bench met it at both corners (doc/block.rst, Pattern bench), and its row was removed with the bench. The lock was compared with the shared lock at the start of the work on the loop with gate drive and on the full block, and the two were the same.
   * - 22
     - Yield sample time: a 60 s allowance a sample contradicts the plan's 15 s and fills 25 of the 30 sign-off minutes with two cores, and the two-core time of CI was first to be measured only at the end.
     - medium
     - 15 s a sample, or a budget row in signoff/pending with the time, and the two-core time of ``.ci/run`` measured once the flat flip-flop and the counter bench were in.
     - The rows plan:budget:characteriser and plan:budget:counter_energy in signoff/pending give the measured times. ``.ci/run`` on a clean clone of commit d068148 (the flat flip-flop, adi_tff_x2 and counter_energy), pinned to two cores by ``taskset -c 0,1`` with an empty HOME, passed in 2340 s, 39 minutes, while other jobs ran on the other six cores. With the selector cells, the pairs and the 50 counter4 samples in it, commit 14fa098 took 4190 s, 70 minutes, on two cores the same way, over the 60 minutes, which signoff/pending records as plan:budget:ci. The 200-sample run of doc/mc.rst (Yield sample, Results). A counter sample took 11.9 s of one core on average and 11.5 s at the median, and 11 of the 200 took more than 15 s, up to 16.9 s, on a host of eight cores at a load average near 7. plan:budget:counter4 in signoff/pending carries these times. The time of ``.ci/run`` on two cores is not measured here.

Monte Carlo
-----------

The two rows carry the numbers of the review of the counter, loop, cell and block work. Row 21 also covers the order of the full block against the selector cells.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A yield bench that prints only all_states prints 1 in all 50 samples of a working counter, since delvto_mm of the lv nFET is 3.9 mV. signoff refuses a sampled row whose samples all print the same, so counter_yield would fail exactly when the design is good.
     - high
     - The counter4 bench prints loss_fj, the loss per count, and last_crossing_ns, the time of stage 4's last crossing of half the supply, beside all_states (doc/mc.rst, Yield sample).
     - Spec row counter_yield. ``signoff sim signoff/adi.toml counter4 --samples 3`` printed all_states 1 in all three samples, loss_fj from 149.37 to 149.96 and last_crossing_ns from 138.81 to 138.83, and met the row. In ``signoff run signoff/adi.toml --only spec`` all 50 samples printed all_states 1, loss_fj from 148.19 to 150.24 and last_crossing_ns from 138.785 to 138.857, and counter_yield was met with a mean of 1. Without the pending row of counter_yield the spec check was OPEN, with only the rows of tgsel_energy and block_waves failing, which the pending list carries.
   * - 21
     - A Monte Carlo built before the flip-flop's redraw writes a second deck writer and measures the yield on a drawing that is then replaced.
     - medium
     - The Monte Carlo follows the flat drawing of adi_tff_x1 and the counter_energy bench. counter4 and the counter part of loop/mc.tcl write their deck through adi::counter::yield_deck, which calls adi::counter::deck of the counter page, on the RC netlists of the flat drawing.
     - The 200-sample run of doc/mc.rst (Results), on the RC netlists of the flat drawing, and ``tests/mc.test`` (mc-result-stopped), which reads a counter sample through adi::counter::yield_result. The full block was taken after adi_tgsel_x2 and the pairs were library cells with committed LEF, and its pattern lines place fourteen cells of them, which the routed check of ``signoff run`` passes with every device of the netlist matched in LVS (doc/block.rst, Run).
