Six-phase chain
===============

The chain bench (benches/sr6_chain.tcl) drives a line of eight adi_sr6_x1 stages from the netlist that ``signoff extract`` writes. Stage i takes PHA from phase i mod 6 and PHB from phase i+1, and its controls from the pulses of its neighbours, P1 = s(i-1), P3 = s(i-3), N1 = s(i+1), N3 = s(i+3), L2 = s(i-2) and R2 = s(i+2). The three pulses before the first stage and the three after the last come from ideal sources at the head and tail, shaped like the stage pulses. A step is 2 ns, so a phase period is 12 ns.

The trapezoidal phase j rises in step j, is high for two steps, falls in step j+3 and is low for two steps. The sine phase j crosses the middle of its rising half in the middle of step j, so its edges last three steps. RST is held at 1 for the first cycle and released two steps before the first launch.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Phases
     - Start
     - Launches (step)
     - Figure
   * - trapezoid
     - trapezoidal
     - every latch at 0
     - 0 and 12
     - order_zero_ok
   * - from_one
     - trapezoidal
     - every latch at 1, reset
     - 0 and 12
     - order_one_ok
   * - idle
     - trapezoidal
     - every latch at 1, reset
     - none
     - idle_ok
   * - sine
     - sine
     - every latch at 0
     - 0 and 12
     - sine_order_ok
   * - no_reset
     - trapezoidal
     - every latch at 1, no reset
     - none
     - no_reset_idle_ok
   * - every_cycle
     - trapezoidal
     - every latch at 0
     - 0, 6 and 12
     - every_cycle_order_ok, every_cycle_loss_ratio

A run is in order when s(i) of each launch crosses 50% rising within half a step of the middle of step launch + i and falling within half a step of the middle of step launch + i + 4, S_N crosses the other way at the same times, S reaches 95% of the supply and S_N falls to 5% during the pulse, and no stage crosses at any other time after the reset. order_ok is 1 when the trapezoid, from_one and idle runs are all in order.

fullon_ratio divides the loss of one stage pulse, the energy balance of every source with two launches less that of the idle run, over sixteen stage pulses, by the loss of one cycle of the same stage with its rising switches held on and a second stage's control pins as its load, less the same run with those switches off. every_cycle_loss_ratio is the loss of one pulse with a launch in every cycle over that with launches 12 steps apart.

Results
-------

The figures below were printed by ``signoff run signoff/adi.toml`` (spec, bench sr6_chain) and by ``tclsh benches/sr6_chain.tcl CORNER`` on the same netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - order_ok
     - 1
     - 1
   * - sine_order_ok
     - 1
     - 0
   * - no_reset_idle_ok
     - 0
     - 0
   * - every_cycle_order_ok
     - 1
     - 1
   * - pulse_loss_aj
     - 4161
     - 5479
   * - held_loss_aj
     - 4774
     - 6598
   * - fullon_ratio
     - 0.87
     - 0.83
   * - every_cycle_loss_ratio
     - 35.2
     - 11.4

On sine phases at the slow corner one stage reaches 1.023 V, 94.7% of the supply, so sine_order_ok is 0 there. The lv devices are only partly on at mid-swing under sine drive.

Without the reset, latches that start at 1 pulse with no launch (no_reset_idle_ok is 0), and with it the same start gives an idle chain and pulses in order. A launch in every cycle keeps the pulses in order but costs 11 to 35 times the loss of a pulse, because the next pulse turns on a rising switch while S is still high and its phase is falling, which shorts two phases through S. Launches at the head ports are therefore at least 12 steps apart.

fullon_ratio is below 1, where the electroid paper gives 1.8, and it is not yet a like-for-like comparison. The reference stage drives all six control pins of a neighbour, as a stage inside a long chain does. In the bench's line of eight, the head and tail pulses are ideal sources, so every stage within three of either end drives fewer control pins, and only stages 3 and 4 carry the full load. The chain's mean pulse loss is therefore taken over a lighter load than the reference's.

Selector bench
--------------

The selector bench (benches/tgsel_energy.tcl) passes a rise and the following fall of one phase, PH5, through two adi_tgsel_x2 on the netlist of ``signoff extract``, as the rising and falling switches of a chain stage do. The rising selector takes s(4) on CN and s(2) on CP, the pulses that lead and lag the rise in step 5, and the falling selector s(5) and s(7) for the fall in step 8. PH_N is PH2. A step is 2 ns. The pulses are ideal sources of the chain's shape, launched every 12 steps, the least launch interval of the chain, so the selections repeat with the rise in step 17 and the fall in step 20. An adi_flatch_x1 holds Y between its edges, released by s(3) for the rise and s(6) for the fall, and Y and Y_N each carry 10 fF.

The window is the second selection, two phase periods from the top of PH5 before its previous fall to its top after its next rise. It holds the falls in steps 14 and 20 and the rises in steps 17 and 23, of which the rise in step 17 and the fall in step 20 are selected. The bench fails unless the phase crosses 50% in that order and at nothing else in the window. Loss is the energy balance of every source over the window at reltol 1e-6. The first selection settles the line and the latch's inner nodes where a running chain leaves them. Without the latch, the coupling from an edge of the phase moved an open selector's output by about a fifth of the supply in a trial at the typical corner, and the window did not end where it started.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - loss_aj
     - half the loss of the window, for its two selected edges
   * - held_loss_aj
     - a quarter of the loss of the same window with the rising selector closed throughout, the falling one open and the latch released, for the four edges it passes
   * - fullon_ratio
     - loss_aj over held_loss_aj
   * - swing_pct
     - the least of the rise and fall of Y and Y_N across the selected edges, as a share of the supply, from the start of the rise to the middle of the high phase and from there to the end of the fall
   * - sine_loss_aj, sine_held_loss_aj, sine_fullon_ratio
     - the same on sine phases and pulses of the chain's sine shape

The figures below were printed by the bench in ``signoff run signoff/adi.toml --only spec``, which judged tgsel_energy_ratio (at most 1.5) and tgsel_swing (at least 95%) met at both corners. Each corner took about 30 s of one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - loss_aj
     - 2311.6
     - 3205.3
   * - held_loss_aj
     - 2220.2
     - 3125.0
   * - fullon_ratio
     - 1.041
     - 1.026
   * - swing_pct
     - 100.8
     - 100.9
   * - sine_loss_aj
     - 4286.7
     - 4885.0
   * - sine_held_loss_aj
     - 1052.1
     - 1564.8
   * - sine_fullon_ratio
     - 4.07
     - 3.12

On trapezoidal phases both devices of a selector are fully on through its edge, and an edge costs what it costs with the selector held on, within 4%. The swing exceeds 100% by less than 1%, since Y is sampled a little outside the rails. On sine phases the selectors are only partly on at mid-swing, as V_T/V_DD of the lv devices is 0.38 to 0.49, and an edge costs three to four times as much, where the electroid paper gives 1.8 for V_T/V_DD of 0.25 (section II(b)).

With the planted fault tgsel_controls_exchanged, the pulses that lead and lag each edge are exchanged between the nFETs and the pFETs. Each device is then on while its phase sits at the level it passes well, so the rising selector turns on during the previous fall and the falling selector stays on into the next rise, each with a voltage across it, and the latch holds Y against them. In the faults check of ``signoff run signoff/adi.toml --only faults``, the bench on the faulted copy printed the figures below, and tgsel_energy_ratio failed at both corners. The swing stays full, since the selected edges still pass, so the ratio alone shows the fault.

.. list-table::
   :header-rows: 1

   * - Figure, faulted copy
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - loss_aj
     - 9252.6
     - 6727.3
   * - held_loss_aj
     - 2220.3
     - 3125.0
   * - fullon_ratio
     - 4.17
     - 2.15
   * - swing_pct
     - 99.94
     - 99.92
   * - sine_fullon_ratio
     - 12.7
     - 4.88
