Closed loop in ngspice
======================

The whole loop runs in one ngspice transient. The blocks are the subcircuits of spice/, and the loop logic is the RTL of rtl/, built by Verilator into a d_cosim library with the run's presets as parameters. Bridges between the logic and the blocks have 10 ps of delay, and every logic output drives its block's input inverter through 1 kΩ.

The whole deck on transistors costs well over 1.1 s of CPU a DCO cycle with the repaired blocks, so a run that settles from a phase error, holds lock for 32 cycles and then takes a phase step needs more than an hour a corner. The specification allows the two-run scheme wherever the transistor loop takes over 30 minutes a corner, so two benches serve in its place. Even these do not fit the CI budget at every corner yet: CI runs the settling run at the typical corner only and stops at once at ss and ff, and the cycles bench runs outside CI (make loop-settling and make cycles). Both gaps are on the pending list.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Start
     - Shows
   * - loop (settling run)
     - fitted behavioural oscillator and counter, every other block on transistors, Verilated logic
     - preset codes, 15 ps late at the alignment cycle
     - settling, lock error, step response against the model
   * - cycles
     - every block on transistors, Verilated logic
     - in lock, 4 ps late of the sampler's decision point
     - counter increments, decision signs, lock offset, loss of reference, output pulses

The whole transistor loop from a phase error stays available as ``make loop-transistors CORNER=...`` (``python3 benches/loop.py --transistors`` under signoff), with ``--cycles`` and ``--step-at`` to set its length.

Measurements at the corner
--------------------------

Both benches start by measuring the blocks at the corner, each on its own bench deck and at the loop's maximum step, which is the DCO characterisation's 3.6 ps (``dcochar.MAX_STEP``), because the simulated frequency and delays move with the step.

1. Band search at the centre fine code 8192 (binary search over the seven band bits, then the nearer of the two bracketing bands).
2. At that band, two runs of the DCO at fine codes 7680 and 8704, each holding pb at 0, 1 and 0 at prop code 48. The mean of the two pb 0 windows gives the frequency table, and the pb 1 window less that mean, divided by 48, gives the pb swing of one prop unit, free of linear drift. The frequency of the transistor DCO wanders by about 40 kHz from window to window (see the design failures), so this swing read 5.39 to 5.49 kHz a unit at tt, about 29% above the 4.2 kHz that the slope over prop codes 16 to 127 gives. The settling run's oscillator takes the same figure for its kick, so the kick in that run is the 84 kHz the prop code was chosen for, but a transistor DCO at that prop code kicks about 22% less.
3. The DTC step from codes 0, 128, 256, 384 and 511 in one transient, and K = T_V / LSB.

From these the presets follow. The prop code is the number of units whose kick (half the pb swing) adds up to 84 kHz x FCW/22, and the fine code is the table's code for the target less half the pb swing of that code, because pb is high about half the time in lock. The logic (sesdtc_cosim) is built with these as its register reset values and the preset bit set, so it holds the preset codes through two falling ckr edges, goes straight to TRACK on the third and aligns on the fourth.

Settling run
------------

The settling run (bench loop) replaces the DCO by the oscillator of benches/behavioural/oscillator.sp and the counter by benches/behavioural/counter_model.sp. The DTC, sampler, output buffer and constant-gm bias stay on transistors. That leaves about 600 transistors, 477 of them in the DTC.

The oscillator is a phase integrator whose frequency is a straight line through the two table points in fine, plus the measured pb swing of one unit times the prop code while pb is high. It is fitted at the searched band only and stops when the band code leaves that band, so a wrong band shows as a failed run. Its outputs are tanh edges with the 20-80% time of the transistor DCO's ckv, driven through 200 Ω. ckvb is shifted so that its skew at the sampler's inputs matches the transistor DCO. Before the settling run, the bench runs the transistor DCO with every load of the loop (sampler, counter, output buffer) for 6 ns and measures ckv's edge and the skew, which is ckvb's falling vdd/2 crossing less ckv's rising one. The free run with the oscillator then measures the skew it gives and corrects the source skew once, and the closed loop fails if its skew is more than 0.5 ps from the transistor figure.

The counter model is a ripple of ideal toggle flops sampled on ckr. Its ckv8 delay (ckv rising to ckv8) and cnt delay (ckr rising to the last cnt bit) are measured on the transistor counter at the target frequency in a 6.5 ns run. ckr always rises half a DCO period from a rising ckv edge, so sampling the ripple at ckr itself gives the same count as the replica-delayed sampling of the transistor counter.

The run itself works as before. One free run with the logic held in reset gives the phase of the DCO at the first reference edge, and the reference is moved so that the third cycle, the first whose error holds until the loop acts, starts 15 ps late (the logic leaves RESET on the third falling ckr edge and aligns on the fourth). The bench fails if the error there is more than 3 ps from the plan. In CI it runs 80 reference cycles with no phase step, so the lock window is cycles 48 to 79. With the acquisition gear of the logic, which takes back the integral of the first slew, a 15 ps start settles within 5 ps in 42, 30 and 39 cycles in the model at tt, ss and ff, and in 103 to 107 with the tracking gain alone. ``--step-at`` and ``--cycles`` add a 4 ps reference phase step and the model's comparison, which costs about 25 CPU-minutes more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - start_error_ps
     - timing error at the alignment cycle
   * - lock_error_ps
     - largest absolute timing error over the 32 cycles before the step
   * - lock_mean_ps
     - mean timing error over the same cycles
   * - settle_cycles
     - cycles from the alignment cycle until the error stays within 5 ps of lock_mean_ps
   * - step_settle_cycles
     - cycles from the step until the error stays within 1 ps of lock_mean_ps to the end of the run
   * - step_error_pct
     - 100 x abs(n_model - n) / n, where n is step_settle_cycles of this run and n_model the same count from the loop model's own step response at this corner

The timing error of a cycle is the nearest rising ckv edge minus the rising fref_d edge, both taken at vdd/2 at the sampler's inputs. Positive means the DCO is late. The step moves every later reference edge 4 ps later, so the error first jumps by -4 ps.

With a step, the bench measures the model's block parameters at the corner with the model bench's own functions (blockparams.measure_blocks, no noise), runs ``sesdtc_model step`` with this run's start error, the same step and cycle count (shifted by the two cycles the model counts before its start error) and FCW 22.125, and compares the settling after the step. A comparison that cannot run leaves step_error_pct out, so its row fails rather than reading as met.

Cycles bench
------------

The cycles bench (benches/cycles.py) runs the whole deck on transistors for ten reference cycles from lock. It takes the same measurements and presets, then one free run of the whole deck gives the DCO frequency, the phase at the first reference edge and the sampler's decision point. When the frequency is more than one fine LSB off, the fine code is corrected from that run alone, and the phase is moved by what the corrected frequency would have given over the free run. The reference is placed so that the alignment cycle starts 4 ps late of the decision point. The loop corrects by about 0.1 ps a cycle, so every decision of the ten cycles is clear of the decision point.

The decision point of a cycle is ckv's vdd/2 crossing less the crossing of ckv and ckvb nearest to it, because the StrongARM compares the two. It is taken from the same run, on every cycle. The sampler's own offset (0.012 ps at tt on the sampler bench) is left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - count_errors
     - cycles whose counter increment (cnt read at the falling ckr edge, less the previous one, modulo 64) differs from the rising ckv edges counted between the two rising ckr edges. In lock these counts are the integer parts the FCW predicts, 22 or 23 at FCW 22.125, and the bench fails when they are not, because the loop is then not in lock.
   * - sign_errors
     - decisions (q at the falling ckr edge) whose sign disagrees with the timing error against the decision point. q = 1 is right when the error is below the decision point. A cycle within 1 ps of the decision point makes the bench fail, since its sign is ambiguous.
   * - lock_offset_ps
     - mean decision point over the ten cycles, which is the timing error the loop holds in lock
   * - mean_error_ps
     - mean timing error over the ten cycles
   * - lor_cycles
     - reference periods from the last rising FREF edge to the later of the loss-of-reference flag rising and the output gate (the last ckout edge, after which ckout stays still for 8 DCO periods)
   * - min_pulse_pct
     - shortest time between consecutive vdd/2 crossings of ckout, high or low, over the whole run after the supply ramp, as a share of the DCO period

After the tenth cycle the reference stops, and the bench runs five more reference periods and prints lor_cycles from the logic's lor output and the output buffer, which out_en of the logic gates.

Results on the repaired blocks
------------------------------

Every figure in this section is from schematic netlists (transistors with estimated wire loads of 0.15 fF, nothing extracted) and the Verilated logic with the acquisition gear and the 84 kHz tracking kick, at the loop's maximum step of 3.6 ps.

The settling run at tt_0p70v_25c on the 14-bit DCO with the repaired preset start and gear (``signoff sim signoff/sesdtc.toml loop --corner tt_0p70v_25c``, a tree whose circuits, logic and benches equal commit 7dcb030, 96 cycles, 58.4 CPU-minutes on the shared machine) measured band 90, fine 8669, K_fine 30.47 kHz, a pb swing of 4.93 kHz a prop unit, prop 34, DTC LSB 0.792 ps and K 228.26. The free run was 55 kHz below the target with the decision point at -0.16 ps. The run gave start_error_ps 15.56, lock_error_ps 2.64 (limit 10 ps), lock_mean_ps -1.94 and settle_cycles 28. The error crossed zero at cycle 33, overshot to -3.6 ps at cycle 37 and then held between -1.2 and -3.0 ps through cycle 95. The loop locks where the StrongARM decides 50/50, which the model bench measures through the DCO's output stage at -1.45 ps at tt, about 1.3 ps from the geometric decision point of the free run (the crossing of ckv and ckvb), so the static offset of the loop at tt is -1.9 ps.

The same bench at ss and ff (``make loop-settling CORNER=...``, commit 7419edf, 80 cycles, 55.8 and 57.3 CPU-minutes on the shared machine) gave start_error_ps 15.01 and 15.00, lock_error_ps 2.96 and 3.09 (limit 10 ps), lock_mean_ps -2.19 and -1.94 and settle_cycles 41 and 28. A first pair of these runs set the start error on the fourth cycle, which left 37.6 ps there, and stopped at the bench's check of the start; the loop still locked from there and ended near -2 ps. In the clean-clone CI run on commit 7419edf the bench at tt (80 cycles) gave start_error_ps 15.56, lock_error_ps 2.88, lock_mean_ps -1.96 and settle_cycles 28 in 55.0 CPU-minutes.

Before the repairs of the preset start and the gear, on the 13-bit DCO, the same bench (96 cycles, 50.3 CPU-minutes) gave start_error_ps 15.57, lock_error_ps 7.21 and lock_mean_ps -6.38, because the error overshot to about -7 ps by cycle 73 and came back at the tracking slew. The clean-clone CI run on commit f20930d gave lock_error_ps 6.33 and lock_mean_ps -5.60 in 55.1 CPU-minutes.

The cycles bench at tt (``make cycles CORNER=tt_0p70v_25c`` on commit ea90d82, the 13-bit DCO and the logic before the repair of the preset start, schematic and Verilated RTL, 3.6 ps step, 30.7 CPU-minutes on the shared machine) gave the figures below. Its free run at fine 3958 read 114.7 kHz above the target and set the fine code to 3952. The alignment cycle started 3.84 ps late, and over the ten cycles the error stayed between 2.52 and 3.87 ps with q = 0 (DCO late) every time, while the decision point stayed between -0.31 and -0.16 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - Limit
   * - count_errors
     - 0
     - 0
   * - sign_errors
     - 0
     - 0
   * - lock_offset_ps (decision point, mean of the ten cycles)
     - -0.222
     -
   * - mean_error_ps
     - 3.404
     -
   * - lor_cycles
     - 2.826
     - at most 4
   * - min_pulse_pct
     - 44.25
     - at least 40

The two attempts before it stopped after count_errors = 0, because the error fell by about 1 ps a cycle through the decision point. Their free runs had read the DCO between 8 and 12 ns after start-up, while the first fine sub-node was still settling (see the design failures), so the fine code set from them left the DCO about 1.4 MHz fast. Runs with the DCO on transistors now wait 16 ns longer before the free-run window and the first reference edge. The lock offset on transistors at tt is thus -0.22 ps, the sampler's decision point against ckv's vdd/2 crossing on the whole deck, under the 2 ps that finding L3 asks for.

The whole transistor loop (``make loop-transistors CORNER=...``) has not yet given figures on the repaired blocks. The first attempt at tt stopped in its free runs, which alternated between fine 3994 (185 kHz low) and 3997 (6 kHz high) without settling within one fine LSB, and the bench now accepts a preset within 3 fine LSB. The second attempt's run folder was deleted while its closed loop ran, and the third was stopped before it finished. A fourth run at tt, ss and ff (commit 220ccf5, 13-bit DCO) was stopped by hand once its free runs showed the start-up error described in the design failures (first free runs 1.41 MHz low at tt, 7.15 MHz low at ss and 0.99 MHz high at ff). The fifth (commit ea90d82, 13-bit DCO, the logic before the repair of the preset start, 96 cycles) waited the 16 ns for the sub-node, and its free runs then came within 115 kHz at tt (fine 3958, then 3952 at 88 kHz below the target), 515 kHz at ss (fine 4236, then 4248 at 84 kHz below) and 1.14 MHz at ff (fine 3857, then 3821 at 27 kHz below). Its three closed loops were stopped by the bench's own 100-minute limit on the ngspice run, while the machine also ran a clean-clone CI and two settling runs (load average up to 20), so they gave no figures either. The limit for the whole transistor loop is now 210 minutes. In a sixth run on the 14-bit DCO with the repaired logic and LMS (commit f65fe4f, 80 cycles) the free runs at tt read +631 kHz at fine 8669, -262 kHz at 8646, +85 kHz at 8652 and -262 kHz at 8646 again, so they did not come within 3 fine LSB (about 90 kHz) in four runs and the bench stopped. Six codes moving the frequency by 348 kHz, about twice K_fine, points to a scatter of the free-run figure of the order of 100 kHz. At ss and ff the free runs settled in two runs (fine 8669 at 95 kHz below the target, fine 7826 at 96 kHz below). The whole transistor loop at ss (band 118, schematic and Verilated RTL, 3.6 ps step, 99.7 CPU-minutes on the shared machine) gave start_error_ps 15.16, lock_error_ps 3.19 (limit 10 ps), lock_mean_ps -2.36 and settle_cycles 36, the first figures of the whole transistor loop on the repaired blocks. The run at ff was still running when this was written.

Results
-------

The runs below were made on the first DCO (12 fine bits, 24 proportional cells, unmatched outputs) and the first logic (loop_cosim), before the repairs, and are kept as the record of the method. Every figure comes from schematic netlists (transistors with estimated wire loads, no extraction) and the Verilated logic, at wire_cap 0.15 fF and the loop's maximum step of T_V/50 (3.62 ps at tt). None of them has been repeated on the repaired blocks except the settling run at tt in CI, given at the end.

The cycles bench at tt_0p70v_25c measured band 81, K_fine 41.16 kHz, a pb swing of 27.70 kHz a cell, alpha 9, DTC LSB 0.733 ps and K 246.73. The free run of the whole deck at fine 2533 gave 5.531363 GHz, 112.7 kHz above the target, so the fine code was set to 2527 from that run. ckvb fell 8.99 ps before ckv rose at the sampler's inputs, which puts the decision point at 4.44 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
   * - count_errors
     - 0
   * - sign_errors
     - 0
   * - lock_offset_ps
     - 4.571
   * - mean_error_ps
     - 9.045
   * - lor_cycles
     - not measured (no lor output in this logic)
   * - min_pulse_pct
     - 42.85

The error at the alignment cycle was 8.69 ps, and it stayed between 8.37 and 9.54 ps over the ten cycles with q = 0 (DCO late) every time. The counter advanced by 22 in every cycle but the one where the fraction wrapped, where it advanced by 23, and the DCO edges counted in each cycle agreed. The shortest ckout pulse (77.5 ps, 42.85% of the locked period) came at 1.6 ns, while the ring was still starting. In steady state ckout is high for 81.0 ps and low for 99.8 ps, because ckv itself has that duty cycle. The gate passes whole pulses, so once the ring runs the shortest pulse it can give is the 81.0 ps high phase, 44.8% of the period. The outbuf bench drives ckv from a symmetric source and does not show this.

The settling run has not locked yet. Three runs were made with the first counter model, whose ripple had the transistor counter's stage delay (29 ps a stage at tt, 39 ps at ss) and was sampled at ckr itself:

.. list-table::
   :header-rows: 1

   * - Run
     - start_error_ps
     - lock_error_ps
     - lock_mean_ps
     - CPU
   * - tt_0p70v_25c, 70 cycles, no step
     - 15.068
     - 88.515
     - 11.305
     - 32.9 minutes
   * - ss_0p665v_125c, 140 cycles, step at 100
     - 15.259
     - 88.777
     - -9.725
     - 57.0 minutes
   * - ff_0p735v_m40c, 100 cycles, no step
     - 15.063
     - 89.317
     - 6.778
     - 44.8 minutes

In all three the error held near 15 ps for 5 to 17 cycles, fell through the decision point and kept falling faster, slipping a whole DCO period every 30 to 50 cycles, so lock_error_ps only shows the slips. The slope grew by about 0.1 ps a cycle every cycle, which is a frequency ramp of about 3 fine LSB a reference cycle, the size of the acquisition path (ACQ_GAIN 4) acting on a standing integer error of one. The likely cause is the counter model: a carry took up to 6 x 39 ps to ripple, longer than the half DCO period between a rising ckv edge and ckr, so a count sampled during a carry was wrong. One wrong count at the alignment cycle leaves a permanent offset in the phase tracker. The model now ripples at 1 ps a stage and delays ckv8 on its own, and a behavioural check (oscillator and counter model, 60 ns) counted every cycle right except where ckr came within 6 ps of a ckv edge, which never happens in the loop. The settling runs have not been repeated with it.

The oscillator itself matched its table and the transistor DCO's skew. At tt the free run gave 5.531113 GHz at fine 2533, which is the table's value, and the skew at the sampler's inputs was -8.979 ps in the closed loop against -8.868 ps on the transistor DCO. The measured skews were -8.87 ps at tt, -11.89 ps at ss and -6.93 ps at ff.

CPU time
--------

CPU times below are user plus system time of the bench and its children, taken while other simulations shared the 8 cores (load average 12 to 14). On this machine a BSIM-CMG device cost about 50 us a time point rather than the 27 us measured earlier on a quieter machine, so the figures are about twice what CI on an unshared machine should see.

.. list-table::
   :header-rows: 1

   * - Part
     - tt_0p70v_25c
   * - measurements (band search, DCO table, DTC step)
     - 5.5 minutes
   * - output stage, counter timing, logic build and one free run (settling run only)
     - 3.3 minutes
   * - settling run, closed loop with 335 transistors
     - 19.4 s a reference cycle (155.7 s for 32.1 ns, ``loop.py --time-only 20``)
   * - cycles bench, whole bench
     - 21.1 minutes
   * - settling run on the repaired blocks, closed loop with about 600 transistors
     - 27.1 s a reference cycle (217.8 s for 32.1 ns, ``loop.py --time-only 20``, load average about 7), after 12.4 minutes of measurements

A settling run of 140 cycles is therefore about 46 minutes of closed loop on this machine and 23 minutes on a quiet one, plus the measurements. That is well over the 15 minutes a corner that the CI budget of 180 CPU-minutes leaves for this bench, and the cycles bench is likewise over its 6 minutes. The loop needs about 60 cycles to settle from 15 ps and about 40 after the step, so the run cannot be made much shorter without changing the start. The options are a CI machine of its own for the loop benches, fewer measurements shared between the loop, cycles and model benches (each repeats the same band search and DCO table today), or a shorter start error. With the repaired DTC (477 transistors) a 130-cycle settling run costs about 60 minutes of closed loop, so CI runs it at the typical corner only and without the phase step.

CI budget
---------

The clean-clone run of .ci/run on commit 7419edf took 4875 s of wall time and 227.7 CPU-minutes, against the budget of 180, while five other simulations shared the 8 cores (load average up to 20, so every figure below is inflated by the contention). The run on commit f20930d, with less load, took 201.7, and the one on da38f00 267.6. The parts below are the ngspice CPU each bench printed on 7419edf, except the loop, whose figure includes its logic builds.

.. list-table::
   :header-rows: 1

   * - Part
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - Sum
   * - dco bench
     - 27.1
     - 30.5
     - 26.5
     - 84.1
   * - dtc bench, single and doubled wire loads
     - 4.8 and 5.7
     - 5.9 and 5.8
     - 4.6 and 4.5
     - 31.3
   * - model bench
     - 14.1
     - 14.3
     - 14.4
     - 42.8
   * - settling run (loop), 80 cycles
     - 55.0
     - stops at once
     - stops at once
     - 55.0
   * - logic bench, and again with the logic fault planted
     - 3.1 and 2.8
     -
     -
     - 5.9
   * - build, tests and the rest
     -
     -
     -
     - about 9

On f20930d, with less load, the same parts took 70.4, 28.1, 38.7, 55.1 (96 cycles) and 2.6 minutes. The settling run is now 80 cycles, which should save about 7 CPU-minutes at equal load, but its figure did not fall because of the contention. Shorter holds in the dco bench's band table were tried and dropped because they moved the table (design failures). The settling run at ss and ff would add about 110 CPU-minutes and the cycles bench about 30 a corner, so the two-run scheme at every corner does not fit the budget with the 477-transistor DTC, which sets the cost of every loop run.

Earlier result of the whole transistor loop
-------------------------------------------

The 140-cycle run of the whole deck on transistors at the typical corner (loop.py at tt_0p70v_25c, schematic netlists with the Verilated logic, alpha from a quarter fine LSB a cell) gave start_error_ps 15.6, lock_error_ps 8.29 and lock_mean_ps 7.75 with band 81, fine 2528, K_fine 41.4 kHz, alpha 13, DTC LSB 0.733 ps and K 246.7. The error reached its final value in about 60 cycles, and the closed loop took about 75 minutes of CPU. The 7.75 ps that remains is a static offset between the vdd/2 crossings and the sampler's decision point, described in the design failures.
