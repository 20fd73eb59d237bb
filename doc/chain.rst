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
