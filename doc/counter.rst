Ripple counter
==============

The four-bit ripple counter is four toggle flip-flops in a line. Stage 1 takes the dual-rail quadrature clocks, and each later stage takes its CK1 pair from Q of the stage before and its CK2 pair from QB. RST and RST_N are common to all stages. The cell of each stage is a parameter of the deck writer (adi::counter::deck in tcl/counter.tcl), so the plain counter of four adi_tff_x1 and the tapered counter with adi_tff_x2 first are one deck. The counter_energy bench runs both, and the counter4 yield bench uses the same writer at one edge time with its own tolerances (doc/mc.rst).

.. list-table::
   :header-rows: 1

   * - Stage
     - CK1, CK1_N
     - CK2, CK2_N
     - Q, Q_N
     - QB, QB_N
   * - 1
     - ck1, ck1_n (source)
     - ck2, ck2_n (source)
     - q1, q1_n
     - qb1, qb1_n
   * - 2
     - q1, q1_n
     - qb1, qb1_n
     - q2, q2_n
     - qb2, qb2_n
   * - 3
     - q2, q2_n
     - qb2, qb2_n
     - q3, q3_n
     - qb3, qb3_n
   * - 4
     - q3, q3_n
     - qb3, qb3_n
     - q4, q4_n
     - qb4, qb4_n

The outputs of stage 4 carry no load.

Clocks and reset
----------------

The clocks of stage 1 are the trapezoids of the flip-flop's switch table, with edges of one unit T and a period of eight units, CK2 lagging CK1 by two units. A count is one clock period, and the word Q4..Q1 steps once in each count, on the rising edge of CK1. The run starts from the operating point at full supply with RST at 1, which clears Q and QB of every stage. RST falls over the seventh edge while CK1 and CK2 are 0, and CK1 first rises in the tenth edge. The first count after the reset moves every stage at once, from 0000 to 1111, and settles the counter. Sixteen counts follow.

.. list-table::
   :header-rows: 1

   * - Edge (units of T)
     - Event
   * - 0 to 6
     - RST at 1, clocks at 0
   * - 6 to 7
     - RST falls
   * - 9 to 10
     - CK1 rises, count 0 (settling)
   * - 17 + 8 (k - 1)
     - CK1 rises, count k, for k from 1 to 16
   * - 16.5 to 144.5
     - loss window, sixteen counts
   * - 145
     - end of the run

With CK2 lagging CK1, Q of a stage rises a quarter output period before QB, and the word on Q counts down (Cell list, Count direction). A state is read half an edge before each rise of CK1, where the word has been still for six edges, and once more after the last count, which gives eighteen states from the reset onwards. A bit is 1 where Q lies within 10% of the supply of VDD and Q_N within 10% of 0 V, 0 the other way round, and unresolved otherwise (adi::counter::states). The order check (adi::counter::order) takes the states in turn and requires each to be one step down from the last, modulo 16, no bit to be unresolved, at least seventeen states and sixteen distinct ones among them. order_ok is 1 only when both counters pass at every edge time.

Energy per count
----------------

The loss per count is the energy balance of every source (VDD, VSS, RST, RST_N, CK1, CK1_N, CK2 and CK2_N), the integral of V times I over the window from the state before count 1 to the state after count 16, divided by sixteen. Both ends of the window hold the state 1111 with the clocks at rest, so the energy stored in the counter is the same at both ends. The VDD share is the integral of VDD's power alone over the same window, divided by sixteen.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - order_ok
     - 1 when both counters step down by one in every count at every edge time
   * - loss_fj_N
     - loss per count of the plain counter at edges of N ns (fJ)
   * - vdd_loss_fj_N
     - VDD's share of loss_fj_N (fJ)
   * - taper_loss_fj_N, taper_vdd_loss_fj_N
     - the same for the tapered counter
   * - steps_per_edge
     - edge time over the largest time step

N is 1, 2, 4, 8 and 16. The bench exits with status 1 when a netlist, a simulation, a waveform file or an energy is missing or garbled, or a loss is not positive.

The ladder
~~~~~~~~~~

Every rising edge of CK1 ripples through the stages in the same ramp. The closed output switch of stage 1 carries the charge of its own output net and of every later net that moves with it, since each such net is charged through the switches of all the stages before it. In the slow limit, a ramp of duration T through a chain of switches of resistance R dissipates

.. math::

   E = \frac{R V^2}{T} \sum_{k} \Big( \sum_{j \ge k} C_j \Big)^2 ,

where C_j is the capacitance of the j-th net of the chain and the outer sum runs over the closed switches. For n equal stages this is n(n+1)(2n+1)/6 times R C^2 V^2 / T, 7.5 times four single switches for n = 4. A net between two stages is the output net of one stage and the clock net of the next. On an edge of CK2 a stage moves two select nodes, each through its own switch, and the chain ends there.

tests/counter.test works this sum out over the sixteen counts with a model of the switch table, on both rails of every edge. C of each net of adi_tff_x1 is its wiring in the RC netlist of ``signoff extract``, a coupling capacitor counted on both of its nets, and the device capacitance of the part pins on it, which is the part's Liberty pin capacitance less the part's own wiring on that pin (the open-switch end of the range for a data pin). R is the swing average of R(v) of a closed adi_esw_x1 at the typical corner, 4.997 kOhm. On the flat drawing the sum of C^2 per count is 4.664e-26 F^2, which gives 20.97 fJ at 16 ns edges against the bench's 22.03 fJ in the same test run. The test accepts 30%, and the same sum at 8 ns edges (41.95 fJ) fails it. At 8 ns the bench reads 39.9 fJ, 5% under the sum, and at 1 ns 142.3 fJ against 335.5 fJ, because at short edges the outputs lag the clocks and the slow limit no longer holds. On the first drawing, with 40 to 45 fF on a net between two stages, the sum was 6.80e-26 F^2 and 30.6 fJ against the bench's 30.8 fJ.

Results
-------

The figures below were printed by ``tclsh benches/counter_energy.tcl CORNER`` at commit b08adca on the RC netlists of the flat adi_tff_x1 and adi_tff_x2, the tapered counter with adi_tff_x2 first.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - order_ok
     - 1
     - 1
   * - loss_fj_1 (vdd_loss_fj_1)
     - 142.333 (18.548)
     - 141.674 (35.413)
   * - loss_fj_2 (vdd_loss_fj_2)
     - 102.799 (2.835)
     - 109.374 (9.429)
   * - loss_fj_4 (vdd_loss_fj_4)
     - 67.543 (1.250)
     - 78.773 (1.924)
   * - loss_fj_8 (vdd_loss_fj_8)
     - 39.891 (0.938)
     - 51.954 (1.721)
   * - loss_fj_16 (vdd_loss_fj_16)
     - 22.027 (0.819)
     - 31.933 (2.229)
   * - taper_loss_fj_1 (taper_vdd_loss_fj_1)
     - 124.052 (8.684)
     - 130.000 (20.513)
   * - taper_loss_fj_2 (taper_vdd_loss_fj_2)
     - 84.455 (1.861)
     - 94.738 (4.198)
   * - taper_loss_fj_4 (taper_vdd_loss_fj_4)
     - 52.599 (1.188)
     - 64.590 (1.713)
   * - taper_loss_fj_8 (taper_vdd_loss_fj_8)
     - 29.941 (0.882)
     - 40.668 (1.718)
   * - taper_loss_fj_16 (taper_vdd_loss_fj_16)
     - 16.380 (0.775)
     - 24.593 (2.281)

The ten runs took 646 s of one core at the typical corner and 671 s at the slow corner, on a host shared with other jobs. The plain counter loses 22.0 fJ per count at 16 ns edges and the tapered one 16.4 fJ, against the 12 fJ of the stretch row counter_energy_16ns, which signoff/pending records. The wider output switches of the first stage take a quarter off the loss at 16 ns and an eighth at 1 ns.

.. figure:: counter/loss.svg

   Loss per count and its VDD share against edge time, made by ``tclsh benches/counter_plot.tcl`` from the printed figures of the two runs above.

The loss of the plain counter falls by 1.38 to 1.81 times for each doubling of the edge time from 1 to 16 ns at the typical corner, and by 1.30 to 1.63 times at the slow corner, less than the factor of 2 of a loss in R C / T. At short edges the outputs lag the clocks and the slow limit does not hold, and the VDD share below does not fall with T.

VDD share
~~~~~~~~~

VDD feeds only the wells and the half switches, and its energy is VDD times the net charge it gives up over the window. That charge does not scale with the edge time. At the typical corner the VDD share is 0.94 fJ per count at 8 ns and 0.82 fJ at 16 ns, a fixed charge of about 0.7 fC per count, while the loss through the switches halves. At 1 and 2 ns it is larger (18.5 and 2.8 fJ), where the holders still fight outputs that lag the clocks. At the slow corner the share rises from 1.72 fJ at 8 ns to 2.23 fJ at 16 ns, as leakage at 125 C, which grows with the count time, would make it.

On the first drawing the share was 3.7 to 3.8 fJ from 4 to 16 ns. A run of that drawing at 8 ns edges at the typical corner, which wrote VDD's current, found the charge moving in the edges and not in the quiet units: per count, VDD gave 10.0 fJ in the rising edge of CK1, took back 5.8 fJ in the unit after it and 3.4 fJ in the rising edge of CK2, and gave 4.1 fJ in the falling edge of CK2. In the quiet units it drew 1.1 to 1.3 nA, about 0.09 fJ per count at 8 ns. The charge therefore moves with the edges, and leakage is a small part of it at 25 C. Which devices carry it was not separated, because a run with a 0 V source in each stage's VDD did not reach an operating point. On the flat drawing the share at 8 ns is a quarter of the first drawing's.

Time step
---------

The largest time step is one edge (steps_per_edge = 1), the spacing of the clock corners, because reltol and chgtol and not the step set the time points. A run at 1 ns edges took about 3100 time points, some 22 an edge, at 1, 2 and 4 steps an edge alike. The table compares the losses at the typical corner at this step and at half of it (two steps an edge, the same deck otherwise), on the flat drawing at commit b08adca. On the first drawing the same comparison moved no loss of the plain counter by more than 0.11%.

.. list-table::
   :header-rows: 1

   * - Edge (ns)
     - Plain, one edge (fJ)
     - Plain, half an edge (fJ)
     - Change
     - Tapered, one edge (fJ)
     - Tapered, half an edge (fJ)
     - Change
   * - 1
     - 142.333
     - 142.339
     - +0.00%
     - 124.052
     - 124.078
     - +0.02%
   * - 2
     - 102.799
     - 102.754
     - -0.04%
     - 84.455
     - 84.491
     - +0.04%
   * - 4
     - 67.543
     - 67.499
     - -0.07%
     - 52.599
     - 52.608
     - +0.02%
   * - 8
     - 39.891
     - 39.850
     - -0.10%
     - 29.941
     - 29.913
     - -0.09%
   * - 16
     - 22.027
     - 22.082
     - +0.25%
     - 16.380
     - 16.438
     - +0.35%

The options are those of the flip-flop bench, reltol 1e-3, abstol 1e-12, vntol 1e-7 and chgtol 1e-18, with the KLU solver, which halved the time of a run and gave the same energy to four digits. On a version of the deck that asserted RST from the stuck state, reltol 1e-4 with twenty steps an edge gave losses 0.4% lower at 1 ns and 0.7% lower at 16 ns than reltol 1e-3. Options that would bring the ten runs inside the budget of 6 minutes a corner cost accuracy. reltol 2e-3 saved about a third of a run and moved the loss at 16 ns by 2%. chgtol 1e-16 saved half, raised the losses by 1.4% at 1 ns to 10% at 16 ns, and stopped two of three runs at 16 ns with convergence errors. The bench keeps the options above and is over its budget, which signoff/pending records.

Checks
------

tests/counter.test covers the reading, the order check, the output of a run and the deck.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - tests/cases/counter_right.txt, eighteen states stepping down
     - passes
   * - counter_skip.txt, 1011 left out
     - fails at the skip, 15 distinct states
   * - counter_repeat.txt, 1000 held for two counts
     - fails at the repeat
   * - counter_up.txt, counting up
     - fails every step, passes the up order
   * - counter_stop.txt, stuck at 0100
     - fails every step after it, 13 distinct states
   * - a bit unresolved, sixteen states only, a garbled state
     - fail
   * - Q at 90.1% and 89.9%, Q_N at 9.9% and 10.1% of the supply
     - read 1, x, 1 and x
   * - output without the VDD energy, with a garbled energy
     - fail
   * - no waveform file, a garbled waveform file
     - fail
   * - deck wiring, quadrature, complements, reset and window
     - as in the tables above
   * - ladder sum at 16 ns, and at 8 ns in its place
     - within 30%, and not

The ladder case runs the plain counter at 16 ns edges at the typical corner, about 80 s of one core.

Drawing
-------

The table compares the two drawings of adi_tff_x1 at the typical corner on their RC netlists. The first drawing abutted eighteen parts in a row of 72.96 um, each in rings of its own, with the nets on Metal3 lines along the row. The flat drawing is 41.28 um wide, with one ring pair a half and its nets on Metal3 and Metal5 lines with a free track between them (Cell list, Toggle flip-flop). The first drawing's figures were printed by the bench at commit 0222f9d with adi_tff_x1 standing in for adi_tff_x2 in the tapered counter, so its tapered column is the plain one.

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawing
     - Flat drawing
   * - loss_fj_1 (fJ)
     - 185.572
     - 142.333
   * - loss_fj_16 (fJ)
     - 30.786
     - 22.027
   * - vdd_loss_fj_16 (fJ)
     - 3.805
     - 0.819
   * - taper_loss_fj_16 (fJ)
     - 30.786 (no adi_tff_x2)
     - 16.380
   * - ladder sum at 16 ns (fJ)
     - 30.6
     - 20.97
