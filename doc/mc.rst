Monte Carlo
===========

The Monte Carlo draws device mismatch into the four-bit ripple counter and into the switch adi_esw_x1, one sample at a time, and reports the counter's yield and the spread of the losses. It runs on the RC netlists of ``signoff extract`` in build/extracted. Each sample is one single-threaded ngspice session with a fixed seed, in a run folder of its own, and a worker runs one sample at a time. The procedures are in tcl/mc.tcl of the ``adi`` package, and loop/mc.tcl runs the samples and writes the report. Under ``signoff run`` the yield row counter_yield is judged on samples that signoff draws itself with the counter4 bench, which is the same counter deck.

Mismatch
--------

Mismatch comes from the model library where it has statistics. The lv corner library of the kit, cornerMOSlv.lib, has a section mos_tt_mismatch (and mos_ss_mismatch and the others), whose devices draw delvto and factuo per instance with a sigma of delvto_mm and factuo_mm over sqrt(m l w), with l and w in um. A sample's header then names the mismatch sections of the lv and hv libraries for the corner's process, and the seed as ``.option seed=N``. Where a library has no mismatch section for the process, the header names its nominal section and the project's own offsets are written into a copy of each netlist. Every lv device then gets a voltage source in series with its gate and a scale on its width, each drawn per instance by ngspice from the same seed.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
     - Sigma of a device of W by L, m in parallel
   * - A_VT
     - 3.9 mV um
     - A_VT / sqrt(m W L), of the gate offset
   * - A_beta
     - 0.5% um
     - A_beta / sqrt(m W L), of the width scale

The two coefficients are delvto_mm and factuo_mm of the kit's lv nFET, so that both sources draw at the same scale. W is the width of the whole device, as the netlists give it. A library that does not exist fails the run. The report names the source of every part and the library it read.

Samples
-------

Sample k of a run takes the seed first + k - 1, with first 1 unless given. Each seed runs two parts, each in build/mc/PART/seed_N, which holds the deck, ngspice's output and result.txt.

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit
     - Figures
   * - counter
     - the counter4 deck of adi::counter::yield_deck, four adi_tff_x1 at 1 ns edges, sixteen counts after the reset
     - all_states, the last state read and the first fault, the loss per count, stage 4's last 50% crossing
   * - switch
     - adi_esw_x1 held closed with a 10 fF load, as in the energy bench, A on one linear cycle with 2 ns ramps and 6 ns holds
     - the loss of one edge, half the cycle's energy balance less the static dissipation at both levels

A hold of 6 ns is more than 50 R_avg C_avg of the switch at both corners (2.8 ns typical, 5.5 ns slow, from the energy page). Each sample also prints the drawn offset of every device of stage 1 of the counter and of the switch, delvto for the kit's library and the gate source for the own offsets.

Yield sample
------------

The counter4 bench (benches/counter4.tcl) prints all_states, 1 when the states read before each count and after the last one step down by one through all sixteen words (adi::counter::all_states, the order check of the counter page), and two figures that mismatch moves and no row reads, loss_fj, the loss per count, and last_crossing_ns, the time of stage 4's last crossing of half the supply. signoff refuses a sampled row whose samples all print the same, and a working counter prints 1 in every sample. A sample that misses names the state it stopped at on stderr. signoff runs the bench for 50 samples at typ_1p20V_25C and takes the mean of all_states against 0.95.

The edges are 1 ns, the shortest edge time of the counter_energy bench, and the largest time step is one edge. The options are the KLU solver, Gear integration, reltol 1e-2, abstol 1e-10, vntol 1e-4 and chgtol 1e-14. The operating point starts from the levels that the reset clears to, as in every deck of adi::counter::deck. From the stuck state KLU reported a singular matrix in the operating point of the nominal counter and of one of three samples of ``signoff sim``. With chgtol at 1e-14, reltol no longer changes the time points. The clock corners set them, one at every edge, and a run takes 627 points and about 2350 Newton iterations.

Halving the step changes no state read. The table gives the nominal counter at typ_1p20V_25C with the final deck, and the same counter at the tolerances of the counter_energy bench on the same netlists.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Tolerances
     - Time points
     - States
     - loss_fj
     - last_crossing_ns
   * - 1 ns
     - counter4
     - 627
     - 0000, 1111, 1110 to 0000, 1111
     - 149.249
     - 138.8250
   * - 0.5 ns
     - counter4
     - 717
     - the same
     - 136.588
     - 138.8420
   * - 0.25 ns
     - counter4
     - 1007
     - the same
     - 131.151
     - 138.8624
   * - 1 ns
     - counter_energy (trapezoidal, reltol 1e-3, vntol 1e-7, chgtol 1e-18)
     - 2951
     - the same
     - 142.328
     - 138.876

The crossing moves by 17 ps when the step is halved. The loss per count at the counter4 settings reads 4.9% above the figure at the counter_energy tolerances, and it falls by 8.5% when the step is halved, so the loss of a yield sample serves as a figure that mismatch moves and not as the counter's loss, which the counter page gives. The last row was run before the reset levels were given to the operating point, with the solver Sparse, because KLU then reported a singular matrix.

Tolerances were tried at 1 ns edges on the nominal counter before the nodesets were added. At the counter_energy tolerances a run took about 70 s of one core, at chgtol 1e-16 it took 1249 points, and at reltol 3e-3 and chgtol 1e-15 it took 648 points. Every one of these runs read the same states. The device models take most of a run, 10.3 s of the 15.2 s of the transient in one run with ngspice's rusage, against 3.3 s for the factorisations. An edge time of 2 ns took as many points as 1 ns, because the points follow the clock corners.

The counter4 bench took 9.8, 12.6 and 14.4 s of one core in three nominal runs in a row at a load average falling from 5 to 3. Every sample does the same work, so the spread of its time comes from the host. In the run of 200 samples below a counter sample took 11.9 s of one core on average, 11.5 s at the median and 13.9 s at the 90th percentile, and 11 of the 200 took more than 15 s, up to 16.9 s, on a host of eight cores at a load average near 7. signoff/pending carries these times as plan:budget:counter4.

Report
------

loop/mc.tcl gathers the result.txt of every sample and fails, naming each one, when a sample left none, left one of another part or seed, or failed to simulate. It then writes build/mc/report.txt.

.. list-table::
   :header-rows: 1

   * - Line
     - Gives
   * - counter, switch
     - samples, corner, seeds and mismatch source with its library
   * - miss
     - every sample with all_states 0, its seed, the state it stopped at and the first fault
   * - yield
     - passes of all samples, the share, the 95% Wilson score interval and whether the share meets 0.95
   * - switch loss at 2 ns, counter loss per count, stage 4's last 50% crossing
     - count, mean, sigma, sigma over the mean, least and greatest
   * - PART MODEL offsets
     - each device's sigma of its drawn offset over the samples divided by coefficient / sqrt(m l w), pooled over the devices of the model as the root mean square, with the least and greatest
   * - PART cpu
     - mean, least and greatest seconds of one core a sample

The Wilson score interval is (p + z^2/2n ± z sqrt(p(1 - p)/n + z^2/4n^2)) / (1 + z^2/n) at z = 1.96, clipped to 0 and 1. The share is judged as signoff's mean is, so a share of exactly 0.95 meets the bar.

Running
-------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``tclsh loop/mc.tcl run -samples N -jobs J``
     - N samples of both parts with J local workers into build/mc, then the report; it exits 1 when the yield misses 0.95
   * - ``tclsh loop/mc.tcl run ... -first S -corner NAME -library PATH -out DIR``
     - seeds from S, another corner of the specification, another lv corner library, another folder
   * - ``tclsh loop/mc.tcl report -samples N -out DIR``
     - the report of a run again
   * - ``tclsh benches/counter4.tcl CORNER``
     - one nominal counter4 sample into build/bench/counter4/CORNER
   * - ``signoff sim signoff/adi.toml counter4 --samples 3``
     - three of signoff's own mismatch samples of the bench

build/mc/run.txt records the command, the count of samples and workers, the wall time, the commit and the start.

Results
-------

The figures below come from one run, ``tclsh loop/mc.tcl run -samples 200 -jobs 3`` at commit ca13b8e, started at 2026-12-20T19:29:44 (build/mc/run.txt) at typ_1p20V_25C with seeds 1 to 200. It took 856 s of wall time with three workers, on a machine of eight cores that ran other simulations beside it. Both parts drew their mismatch from the kit's mos_tt_mismatch section of cornerMOSlv.lib.

Every one of the 200 counter samples stepped through all sixteen states, so the run has no miss.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - yield
     - 200 of 200, 1.0, 95% Wilson interval 0.9812 to 1
   * - switch loss per edge at 2 ns
     - mean 444.70 aJ, sigma 19.25 aJ (4.33%), least 392.85 aJ, greatest 516.77 aJ
   * - counter loss per count
     - mean 149.252 fJ, sigma 0.496 fJ (0.33%), least 148.064 fJ, greatest 150.626 fJ
   * - stage 4's last 50% crossing
     - mean 138.8230 ns, sigma 18.2 ps, least 138.7588 ns, greatest 138.8611 ns
   * - cpu a sample
     - counter 11.9 s (9.5 to 16.9 s), switch 0.8 s (0.6 to 1.3 s)

The switch spreads over 4.3% because its loss rests on four devices of each kind, while the counter's loss per count adds the losses of many switches. The counter loss here is taken at the yield sample's step and tolerances (Yield sample above).

The drawn delvto is the second source for these figures. For each device of stage 1 of the counter and of the switch, its sigma over the 200 samples was divided by delvto_mm / sqrt(m l w), 18.55 mV for a 0.34 by 0.13 um lv nFET finger (delvto_mm 3.9 mV um) and 10.46 mV for the pFET (2.2 mV um). Every device of both cells is such a finger in the RC netlists.

.. list-table::
   :header-rows: 1

   * - Devices
     - Count
     - Pooled ratio
     - Least
     - Greatest
   * - counter, sg13_lv_nmos
     - 44
     - 1.0104
     - 0.8649
     - 1.1168
   * - counter, sg13_lv_pmos
     - 44
     - 0.9996
     - 0.8654
     - 1.1311
   * - switch, sg13_lv_nmos
     - 4
     - 1.0078
     - 0.9587
     - 1.0453
   * - switch, sg13_lv_pmos
     - 4
     - 1.0132
     - 0.9122
     - 1.1061

The sigma of 200 samples has a standard error of 5%, and the least and greatest ratio of each kind lie within 2.7 standard errors of 1. A run of two samples with a library that holds only the kit's nominal lv section and no mismatch section reported the source own for both parts and ran both samples of the counter through all sixteen states.

Checks
------

tests/mc.test holds the Monte Carlo's cases. Its samples are twenty lv nFETs of 0.34 by 0.13 um in one operating point (tests/cases/mc_bank.spice), so that a sample takes about a quarter of a second.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - mc-draw-differ, mc-own-differ
     - two seeds draw different offsets, from the kit and from the own offsets
   * - mc-draw-same
     - one seed twice draws the same offsets
   * - mc-spread-kit, mc-spread-kit-double
     - over eight seeds, each device's sigma of delvto, pooled over the twenty, lies within 25% of delvto_mm / sqrt(m l w) (18.55 mV), and not within 25% of half or twice that
   * - mc-spread-own
     - the same for the gate offsets of a library without statistics, against A_VT / sqrt(W L)
   * - mc-source-kit, mc-source-nokit, mc-source-missing
     - the kit's library gives the kit source, a library nokit with only the kit's nominal section the own offsets, and a missing library fails
   * - mc-all-states-right, -skip, -repeat, -up, -stop14, -short
     - all_states is 1 for a counter that steps down through every state, 0 for one that skips, repeats, counts up or stops after fourteen states, and fourteen states alone fail
   * - mc-crossing-rising, -last, -through, -touch
     - the last crossing of half the supply between two rows, the later of a rise and a fall, a row on the level between rows on both sides, and none for a row that only touches the level
   * - mc-result-stopped, mc-result-truncated-output, mc-result-truncated-waves
     - a stopped counter reads 0 with its last state and first fault, and ngspice's output cut before the VDD energy or a waveform file cut before the last sample fails
   * - mc-yield-48, -47, -50
     - 48 and 50 of 50 meet 0.95 and 47 do not, with the Wilson intervals 0.8654 to 0.9890, 0.8378 to 0.9794 and 0.9286 to 1 worked by hand
   * - mc-yield-missing, -twice, -garbled, -bar
     - a sample list without one seed, with one seed twice or with an all_states of 0.5 fails, and a share of 0.95 meets the bar while 0.9499 does not
   * - mc-spread-rising, -falling, -one, -garbled
     - mean, sigma, least and greatest of values in both orders, and too few or garbled values fail
   * - mc-offsets, mc-offsets-no-width, -continued, -none
     - the gate source and width scale of a device, and a device without a width, continued on the next line or no device at all fail
   * - mc-report-miss, mc-report-lost
     - the report of two hand-written samples, one stopped at 0011, names that miss with its seed, state and fault, gives 1 of 2 with the Wilson interval 0.0945 to 0.9055 and exits 1, and the report fails by name when a sample left no result

The planted fault mc_identical_samples (tests/faults/mc_identical_samples.patch) writes seed 1 into every sample's header. The faults check of ``signoff run`` applies it to a copy and runs ``tclsh loop/check.tcl tests/mc.test``, which must fail at mc-draw-differ. On a copy with the patch applied, mc-header-kit, mc-draw-differ, mc-spread-kit, mc-own-differ and mc-spread-own failed. ``signoff run signoff/adi.toml --only faults -j 3`` passed all three faults in 2655 s, and for this one reported that the command exited with 1 and printed mc-draw-differ.
