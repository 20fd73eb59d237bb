Switch energy
=============

A switch of on-resistance R(v) that charges a capacitance C(v) along a slow ramp of amplitude V and duration T dissipates

.. math::

   E = \int_0^V R(v)\,C(v)^2\,\frac{dv}{dt}\,dv .

A linear ramp has dv/dt = V/T, so E is (V/T) times the integral of R C^2 over the swing, which is C V^2 (RC/T) for a constant resistor and capacitor. A sine ramp has dv/dt = (pi/T) sqrt(v (V - v)), so E is (pi/T) times the integral of R C^2 sqrt(v (V - v)). Only for a constant resistor is this pi^2/8 times the linear figure. R(v) of an lv transmission gate peaks at mid-swing, where the sine ramp is fastest, so the measured sine to linear ratio is 1.40 at the typical corner rather than 1.23.

Bench
-----

The bench (benches/esw_energy.tcl) runs on the netlist that ``signoff extract`` writes for adi_esw_x1, which carries the resistance as well as the capacitance of the wires (parasitics = "rc" in signoff/adi.toml). The switch is held closed with C at VDD and C_N at 0 V, A_N is held at 0 V and Y carries a 10 fF load. Every run is a single-threaded ngspice session.

.. list-table::
   :header-rows: 1

   * - Step
     - Method
   * - R(v)
     - DC sweep of A from 0 to V in 61 points, with Y held 1 mV above A by a voltage-controlled source. R is 1 mV over the current.
   * - C(v)
     - A and Y driven by one 200 ns ramp. C is the current into Y over dv/dt, which is the charge that the switch must carry in the slow limit, load and cell together.
   * - R_avg, C_avg
     - Swing averages of R(v) and C(v). Ramp times are 20, 40, 80, 160, 320 and 500 R_avg C_avg.
   * - Loss
     - One cycle of A, low, rise over T, high, fall over T and low again, with each hold max(T, 50 R_avg C_avg) long. The energy balance of every source over the cycle, at reltol 1e-6, less the static dissipation of the operating points at each level for the time spent there, is halved for one edge. Sine edges are 256 straight segments.
   * - Reference
     - The integrals above over the sampled R(v) and C(v), the sine one taken over the phase, where its integrand is smooth.

The static dissipation is taken off because it is not switching loss. At the slow corner it reaches 0.28 nW with A low, which over a cycle at 500 R_avg C_avg is larger than the loss of the edge itself.

The bench prints linear_error_pct and sine_error_pct, the largest error of measured against reference energy over the ramp times, and fall_ratio, the largest ratio of the energy at one ramp time to that at the next shorter one over both shapes. A loss measured as (V(in) - V(out)) times a pin current is not used, because each pin's current also charges the cell's own capacitance on its side.

Results
-------

The figures were made by ``signoff run signoff/adi.toml`` (spec, bench esw_energy) and by ``tclsh benches/esw_energy.tcl CORNER``, which runs the same bench on the same netlist and writes build/bench/esw_energy/CORNER/energy.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_avg (kOhm)
     - C_avg (fF)
     - linear_error_pct
     - sine_error_pct
     - fall_ratio
   * - typ_1p20V_25C
     - 4.997
     - 11.25
     - 4.63
     - 9.55
     - 0.640
   * - slow_1p08V_125C
     - 9.802
     - 11.24
     - 7.68
     - 14.17
     - 0.635

.. list-table:: Loss per edge at typ_1p20V_25C (aJ)
   :header-rows: 1

   * - T / R_avg C_avg
     - T (ns)
     - Linear
     - Reference
     - Sine
     - Reference
   * - 20
     - 1.12
     - 771.9
     - 809.4
     - 1023.3
     - 1131.3
   * - 40
     - 2.25
     - 398.2
     - 404.7
     - 545.5
     - 565.6
   * - 80
     - 4.50
     - 201.3
     - 202.4
     - 279.9
     - 282.8
   * - 160
     - 8.99
     - 100.9
     - 101.2
     - 141.1
     - 141.4
   * - 320
     - 17.98
     - 50.42
     - 50.59
     - 70.68
     - 70.71
   * - 500
     - 28.10
     - 32.14
     - 32.38
     - 45.25
     - 45.25

.. list-table:: Loss per edge at slow_1p08V_125C (aJ)
   :header-rows: 1

   * - T / R_avg C_avg
     - T (ns)
     - Linear
     - Reference
     - Sine
     - Reference
   * - 20
     - 2.20
     - 603.5
     - 653.7
     - 800.5
     - 932.7
   * - 40
     - 4.41
     - 316.3
     - 326.9
     - 435.6
     - 466.4
   * - 80
     - 8.81
     - 161.4
     - 163.4
     - 227.2
     - 233.2
   * - 160
     - 17.62
     - 80.98
     - 81.72
     - 115.4
     - 116.6
   * - 320
     - 35.25
     - 39.92
     - 40.86
     - 57.77
     - 58.29
   * - 500
     - 55.07
     - 24.85
     - 26.15
     - 36.66
     - 37.31

The largest errors lie at 20 R_avg C_avg, where the first-order correction to the slow limit is largest, and they are largest for the sine ramp at the slow corner (14.17% against a limit of 15%). At 500 R_avg C_avg at the slow corner the error of 5% comes from the static dissipation, which is taken off at the operating points of the two levels only.

Checks of the method
--------------------

tests/energy.test checks the integrals on a constant resistor and capacitor against C V^2 (RC/T) and pi^2/8 times that, and shows that twice the resistance or the other ramp shape misses those values. It also runs the cycle balance on an ideal 10 kOhm and 10 fF in ngspice at 20 RC and compares the loss with the exact value for a linear ramp through a constant RC, C V^2 (tau/T) (1 - (tau/T) (1 - exp(-T/tau))), within 2%.
