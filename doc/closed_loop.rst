Closed loop in ngspice
======================

The whole loop runs in one ngspice transient. The blocks are the subcircuits of spice/, and the loop logic is the RTL of rtl/, built by Verilator into a d_cosim library with the run's presets as parameters. Bridges between the logic and the blocks have 10 ps of delay, every logic output drives its block's input inverter through 1 kΩ, and every net the logic reads (q, cnt, ckv8 and ckr) carries 1 fF and its wire load, because a bridge input has no capacitance. The kit's DFFHQNx1 has 0.56 fF on D and 0.47 fF on CLK at tt.

The whole deck on transistors costs about 1.1 s of CPU a DCO cycle, so a run that settles from a phase error and holds lock for 32 cycles takes well over an hour a corner. The specification allows the two-run scheme wherever the transistor loop takes over 30 minutes a corner, and CI runs both benches at every corner:

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Start
     - Shows
   * - loop (settling run)
     - fitted behavioural oscillator and counter, every other block on transistors, Verilated logic
     - preset codes, 15 ps late at the alignment cycle
     - settling, lock error, settling against the model from the same state
   * - cycles
     - every block on transistors, Verilated logic
     - in lock, 6 ps late of the sampler's decision point, then about 6 ps early
     - counter increments, decision and correction signs, lock offset, loss of reference, output pulses

The whole transistor loop from a phase error stays available as ``make loop-transistors CORNER=...`` (``python3 benches/loop.py --transistors`` under signoff), with ``--cycles`` and ``--step-at`` to set its length.

Measurements at the corner
--------------------------

Both benches start by measuring the blocks at the corner, each on its own bench deck and at the loop's maximum step, the DCO characterisation's 3.6 ps (``dcochar.MAX_STEP``), because the simulated frequency and delays move with the step.

1. Band search at the centre fine code 8192 (binary search over the seven band bits, then the nearer of the two bracketing bands).
2. K_fine from fine codes 7680 and 8704 in one run of the DCO bench's deck.
3. The proportional kick as a slope: at the fine code the loop will lock at, one run holds pb at 0, then 1 and 0 again at prop codes 96, 32, 127 and 64, with 1.5 ns windows and 1.5 ns holds from 9 ns on, and each window's frequency is fitted with the simulator's grid-phase terms (``dcochar.kick_slope``). The swing of a code is its pb 1 window less the mean of the pb 0 windows either side, and the kick is the slope of the swing over the four codes. The mean of the pb 0 windows is also the table's frequency at that code. A one-window step at prop 48 read 4.93 kHz a unit at tt, 32% above the slope's 3.80 kHz, because single windows scatter by tens of kHz on the rigid time grid (finding M3).
4. The DTC step from codes 0, 128, 256, 384 and 511 in one transient, and K = T_V / LSB.

From these the presets follow. The prop code is the number of units whose kick (half the pb swing) adds up to 78 kHz x FCW/22, the tracking kick of the logic's KICK reset value and of the model, which keeps the model's bandwidth inside its window at ff, and the fine code is the table's code for the target less half the pb swing of that code, because pb is high about half the time in lock. The logic (sesdtc_cosim) is built with these as its register reset values and the preset bit set, so it holds the preset codes through two falling ckr edges, goes straight to TRACK on the third and aligns on the fourth.

The proportional bank adds its swing only while pb is high. A change of the prop code therefore moves the DCO's mean by half the change of the swing, and the loop filter takes that back from the integral on the same decision. Before it did, the acquisition gear's step from 2 or 3 alpha back to alpha left the DCO up to 2 alpha K_fine slow, and the settling run overshot to -3.6 ps at tt before coming back at the tracking slew.

Settling run
------------

The settling run (bench loop) replaces the DCO by the oscillator of benches/behavioural/oscillator.sp and the counter by benches/behavioural/counter_model.sp. The DTC, sampler, output buffer and constant-gm bias stay on transistors. That leaves about 600 transistors, 477 of them in the DTC, which costs four fifths of the run's time.

The oscillator is a phase integrator whose frequency is a straight line through the two table points in fine, plus the measured pb swing of one unit times the prop code while pb is high. It is fitted at the searched band only and stops when the band code leaves that band, so a wrong band shows as a failed run. Its outputs are tanh edges with the 20-80% time of the transistor DCO's ckv, driven through 200 Ω. ckvb is shifted so that its skew at the sampler's inputs matches the transistor DCO. Before the settling run, the bench runs the transistor DCO with every load of the loop (sampler, counter, output buffer, with the DTC left out and the sampler's clock held low) for 6 ns and measures ckv's edge and the skew, which is ckvb's falling vdd/2 crossing less ckv's rising one. The free run with the oscillator then measures the skew it gives and corrects the source skew once, and the closed loop fails if its skew is more than 0.5 ps from the transistor figure.

The counter model is a ripple of ideal toggle flops sampled on ckr. Its ckv8 delay (ckv rising to ckv8) and cnt delay (ckr rising to the last cnt bit) are measured on the transistor counter at the target frequency in a 6.5 ns run.

One free run with the logic held in reset gives the phase of the DCO at the first reference edge, and the reference is moved so that the third cycle, the first whose error holds until the loop acts, starts 15 ps late. The bench fails if the error there is more than 3 ps from the plan. Before the closed loop it runs the loop model from the same preset state and 15 ps start, with the sampler deciding at the free run's decision point, and runs as many reference cycles as the model takes to settle within 5 ps of its lock mean, 30% more of them and the 32-cycle lock window, at most 86 (stepmatch.run_length; the model's trace is kept as model_plan). A run that settles over 20% slower than the model misses step_match in any case, and one up to 30% slower still settles before its window. With the measured kick the tracking prop code is 41 to 43, so the acquisition gear triples it at tt and ss and doubles it at ff (three times 43 would not fit 127), and in the clean-clone CI run on af626bf the settling runs came within 5 ps of their lock means in 33, 32 and 47 cycles of 86. In the run on 88f5625 the model planned 27, 28 and 39 cycles of settling from the free run's decision point, so the runs had 70, 71 and 85 cycles, and they settled in 33, 33 and 47 (31, 31 and 44 in the model from each run's own lock mean).

The gear now triples prop at ff too, with the prop code clipped at 127 (three times 43 is 129), and the first slew's integral steps eight times faster instead of four. The model then plans 23 cycles of settling at every corner, so the runs have 64 cycles. Design runs (``signoff sim signoff/sesdtc.toml loop --corner C``, SESDTC_JOBS=1, schematic and Verilated RTL, five to eight simulations on the eight cores) gave:

.. list-table::
   :header-rows: 1

   * - Run
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - commit
     - 9118a79
     - 9118a79
     - a0dad54
   * - settle_cycles (model from the run's own state)
     - 27 (26)
     - 28 (26)
     - 29 (26)
   * - lock_error_ps, lock_mean_ps
     - 3.644, -2.103
     - 3.709, -2.221
     - 3.594, -1.803
   * - step_error_pct
     - 3.7
     - 7.14
     - 10.34
   * - CPU of the bench (before the closed loop)
     - 35.8 (8.5) minutes
     - 36.0 (8.4) minutes
     - 38.4 (8.9) minutes

With the factor of 2.5 at ff and the fourfold slew (commit 1913b73) the run at ff had 76 cycles, settled in 39 (36 in the model) with lock_error_ps 4.151 and step_error_pct 7.69, and took 42.2 CPU-minutes.

The settling from the 15 ps start is the step response the model is compared on. The bench writes a parameter file from its own measurements (the oscillator's table and kick, the five DTC delays, the skew) with the sampler deciding at this run's lock mean, runs ``sesdtc_model step`` from this run's codes and start error with no noise, and compares the cycles each takes to settle within 5 ps of its own lock mean. The model counts two more cycles before its start error, which the bench takes off.

The lock means of the settling runs sit 1.6 to 2.0 ps below the decision point over cycles 32 to 63, and a run of 64 cycles cannot show whether that holds. The bench therefore runs the model once more from the run's state and start error, with its sampler at the free run's decision point and no noise, for 128 cycles, and logs the model's mean timing error over the run's lock window and over cycles 96 to 127 beside lock_mean_ps (line "lock tail"). It is a log line and no figure. The loop bench has not been run with it here yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - start_error_ps
     - timing error at the alignment cycle
   * - lock_error_ps
     - largest absolute timing error over the 32 cycles of the lock window
   * - lock_mean_ps
     - mean timing error over the same cycles
   * - settle_cycles
     - cycles from the alignment cycle until the error stays within 5 ps of lock_mean_ps up to the end of the window
   * - model_settle_cycles
     - the same count for the loop model started from this run's state
   * - step_error_pct
     - 100 x abs(model_settle_cycles - settle_cycles) / settle_cycles

The timing error of a cycle is the nearest rising ckv edge minus the rising fref_d edge, both taken at vdd/2 at the sampler's inputs. Positive means the DCO is late. A comparison that cannot run leaves step_error_pct out, so its row fails rather than reading as met.

Lock window after the slew
--------------------------

In the settling runs the error undershoots to about -3 ps after the slew and then stays 1.6 to 2.0 ps below the decision point through the lock window, and the model from the run's own state does the same (design review, finding N5), so most of lock_error_ps is this offset. We looked for its cause in the loop model with ``sesdtc_model step --params model/params/C.params --fcw 22.125 --start-error-ps 15 --step-ps 0 --step-at 380 --cycles 400``, which starts from the model's own preset codes (the settling run's rule for band, fine and prop) with the gear at its reset value and no noise (commit d6e9f62, whose loop filter and gear are those of the CI run on c29e5d8, model on schematic parameters). Cycles below are the settling run's, two less than the model's, and each window gives the mean error less the sampler's decision point.

.. list-table::
   :header-rows: 1

   * - Run
     - Crossing, gear down
     - Cycles 32 to 63
     - 64 to 99
     - 100 to 199
     - 200 to 377
   * - tt
     - 35, 69
     - -0.15 ps
     - -0.04 ps
     - -0.13 ps
     - -0.02 ps
   * - ss
     - 31, 64
     - -0.05 ps
     - +0.10 ps
     - -0.00 ps
     - -0.04 ps
   * - ff
     - 32, 76
     - -0.14 ps
     - +0.08 ps
     - -0.04 ps
     - -0.01 ps
   * - tt, ss, ff with a sharp sampler (sampler_metastable_s 0)
     - 35, 31, 32
     - -0.08, -0.23, -0.18 ps
     - +0.12, +0.07, +0.04 ps
     - +0.07, +0.06, -0.04 ps
     - +0.13, +0.05, -0.03 ps
   * - tt, ss, ff with the gear off (``--gear 0``)
     - 139, 157, 156
     - +12.66, +12.93, +13.40 ps
     - +8.87, +9.69, +9.96 ps
     - +0.48, +1.62, +1.86 ps
     - -1.34, -0.86, -0.79 ps

The slew raises the fine code by 40 to 52 codes (8616 to 8656 at tt), and the decision that ends it takes the integral back to within a code of where it started. The error then undershoots by at most 1.4, 0.9 and 1.1 ps at tt, ss and ff and from there on stays within about 1 ps of the decision point, the locked loop's own cycle over the DTC's eight-cycle pattern. In the model the first slew's take-back therefore leaves no offset over cycles 32 to 63, and nothing is left to decay over cycles 64 to 377. Without the gear the wound-up integral carries the error 0.8 to 1.3 ps past the decision point from cycle 200 on, which is what the take-back removes.

A wrong preset frequency would leave a tail. At tt, with the preset fine code moved by -8, -4, -2, +2, +4 and +8 codes (30 kHz a code), the mean over cycles 32 to 63 is +1.70, +0.74, +0.50, -0.32, -0.51 and -1.11 ps, and over 64 to 99 +0.53, +0.18, -0.08, -0.25, -0.34 and -0.18 ps. A tail of -1.6 to -2.0 ps would need the DCO about 13 codes (400 kHz) fast, and it would be mostly gone by cycle 100, where the settling runs hold flat.

The model run that the settling run is compared with decides at the run's own lock mean, so it agrees with the run over the lock window by construction and cannot tell an offset from a tail. The settling runs' lock means (-2.10, -2.22 and -1.80 ps in the CI run on c29e5d8) lie 1.87, 2.10 and 1.60 ps below the cycles bench's decision point at the same corners (-0.23, -0.12 and -0.20 ps), which is ckv's crossing less the ckv and ckvb crossing and leaves out the sampler's own offset. The sampler's own offset has that sign and size (-2.32, -3.10 and -1.23 ps on the sampler bench, -1.45, -1.01 and -1.62 ps in the model bench's own search), and the whole transistor loop at tt held between -1.9 and -2.8 ps from cycle 45 to its end at 69. We therefore read the 1.6 to 2.0 ps as the point where the transistor sampler flips, not as a tail of the take-back, and the logic is unchanged. Neither a settling run on transistors longer than 86 cycles nor a free run that measures the sampler's flip in the loop deck was run here.

The loop bench now also runs the model for 128 cycles from the run's own state with its sampler at the free run's decision point and no noise, and logs its means. In the clean-clone CI run on 4078155 (schematic and Verilated RTL, model on the run's own codes) the model sat at -0.23, -0.09 and -0.29 ps over cycles 32 to 63 and at -0.09, -0.11 and -0.03 ps over cycles 96 to 127 at tt, ss and ff, while the settling runs' lock_mean_ps were -2.10, -2.22 and -1.80 ps. The loop's dynamics from that state leave no tail, so the 1.6 to 2.0 ps lie in where the transistor sampler decides, which the decision point from the ckv and ckvb crossing leaves out (pending sampler-offset). No longer settling run on transistors was made.

Cycles bench
------------

The cycles bench (benches/cycles.py) runs the whole deck on transistors from lock, with one start late of the sampler's decision point and one early, and then stops the reference. It takes the same measurements and presets as the settling run, then sets the start from two free runs of the whole deck.

The first free run holds the logic in reset and sends one reference edge. It gives the phase at that edge, the decision point and a first fine code. The logic stays in because its bridges' events add time points, and the DCO's frequency follows the time grid: held codes in its place read about 0.5 MHz slower at tt. The second free run releases the logic from the late start, as the closed loop does, with the integral step (RHO) at zero. The fine code then stays where the gear's take-back leaves it, prop takes the gear's code, and pb follows decisions that all ask one way. From the third cycle after alignment the codes hold, and the DCO's frequency over the two cycles after that (8 ns), less their fine code and pb swing, sets the fine code. This run is needed because once the logic acts the DCO runs fast of the first free run, by about 300 kHz at ff with the gear's prop of 127 and by 20 to 70 kHz at tt and ss (design failures, The cycles bench read a right correction as wrong at tt). The phase at the first edge is then moved by what the final fine code would have given since the enable.

The reference is placed so that the alignment cycle starts 6 ps late of the decision point. The late start runs thirteen cycles. In its first three the logic still holds the preset prop code and pb low, until the gear triples prop and the first decision reaches pb, so its change is judged over the ten cycles after them. The reference then steps 12 ps later, which leaves the error about 6 ps early less what the loop corrected, and eleven more cycles follow, the first of which still runs at the late start's pb. The reference then stops and the run goes on for 4.5 reference periods: the specification's 4 for the flag and the gate, and half a period for the eight still DCO periods that confirm a gate at 4 (five before commit c29e5d8; the run ends earlier and nothing before its end moves, so every figure stayed the same). Each start must stay at least 1 ps on its own side of the decision point over all its cycles, because two starts that swap sides every cycle end where they began and would read a correct loop as wrong.

The DCO's first fine sub-node jumps by about 0.4 vdd when the ring starts and decays through Rsub and Cser with about 4 ns. The bench starts it at -0.4 vdd with an .ic line, so every run keeps the behavioural DCO's time plan (reset released at 8 ns, first edge at 12 ns). A shorter plan was tried for the CI budget and not taken: free runs of the whole deck with the logic in reset to 20 ns (the cycles bench's deck, schematic, design runs on 2026-12-22 on 77108a2 at tt and on e4794a3 at ss and ff, the same netlists) read the DCO 0.48, 0.80 and 0.01 MHz slow over 4 to 8 ns and 2.6, 4.5 and 0.5 MHz slow over 3 to 7 ns against 12 to 20 ns at tt, ss and ff, because the bias's vbp starts near the supply and reaches its level only after about 5 ns. Starting vbp, vbn and the bias's inner nodes at their operating point with .ic lines did not change it (vbp was back at 0.45 V at 1 ns, since the enable holds it at the supply until 0.4 ns), and neither did the supply and enable high from the first point (0.35 to 0.40 V at 1 ns, 1.3, 1.5 and 0.2 MHz slow over 3 to 7 ns). What lifts vbp at the start in every case tried (the ring's start coupling into it through the headers is one guess) was not found here, so the first edge stays at 12 ns. The first free run stops 0.8 ns after its one reference edge and reads the frequency from 8 to 12 ns. From this start the DCO with the logic in reset reads 36, 76 and 17 kHz slower over 8 to 16 ns than from 16 ns on at tt, ss and ff, which only moves where the second free run starts. The logic keeps its acquisition gear, as after any preset start. Every decision of a start has one sign, so the gear never steps down, and each start's correction is the geared kick and the slewing integral.

The decision point of a cycle is ckv's vdd/2 crossing less the crossing of ckv and ckvb nearest to it, taken from the same run on every cycle. The sampler's own offset is left out.

A start's change is the change of timing error between cycles eight apart, the period of the FCW's fraction at 22.125. There the DTC is back at the same code, so its INL and gain error drop out. The bench reads the code at every reference edge and uses only pairs whose codes match. The decisions of the eight cycles from the first of a pair ask for a sign: q = 0 asks for a falling error, q = 1 for a rising one. A residual frequency error of the DCO moves both starts the same way, while the correction moves them in opposite directions, so the correction is judged on the late start's change less the early start's, which must be negative. The common drift drops out of that difference however large it is. A difference under 0.1 ps is undecided. The bench prints half the difference (the correction, positive when right), half the sum (the common drift), and the difference beside the one that the logged fine, prop and pb codes predict from K_fine and the pb swing (the 2N geared kicks and the integral's slew). A start whose own change goes against its decisions is reported in the log and not counted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - count_errors
     - cycles of both starts whose counter increment differs from the ckv edges counted between the rising ckr edges (the bench fails when the counts are not 22 or 23)
   * - sign_errors
     - decisions whose sign disagrees with the timing error against the decision point over the twenty cycles, plus one when the late start's change less the early start's is not negative. A start that comes within 1 ps of the decision point or crosses it, or a difference under 0.1 ps, leaves sign_errors unprinted, so the track_sign row fails while the bench's other figures stand; starts that do not begin on both sides make the bench fail
   * - lock_offset_ps, mean_error_ps
     - mean decision point and mean timing error over the late start's thirteen cycles
   * - lor_cycles
     - reference periods from the last rising FREF edge to the later of the loss-of-reference flag rising and the output gate (the last ckout edge, after which ckout stays still for 8 DCO periods)
   * - min_pulse_pct
     - shortest time between consecutive vdd/2 crossings of ckout, high or low, over the whole run after the supply ramp, as a share of the DCO period
   * - duty_pct
     - ckout's high time as a share of each period, from its vdd/2 crossings over the whole periods between the first reference edge and the last; the period farthest from 50% is printed, and the log gives the median and the range. A gap in ckout inside that window leaves duty_pct unprinted, so the duty row fails

Whole transistor loop
---------------------

``make loop-transistors`` takes the same measurements and presets as the settling run, then free runs of the whole deck set the fine code. Each free run's frequency carries the simulator's grid scatter, which at tt moved six fine codes' worth (348 kHz) between runs, so the table's offset is taken as the mean over every free run so far at the measured K_fine, and after four runs the last correction is applied without another run. The closed loop then runs from 15 ps late for as many cycles as the settling run.

Design runs on the repaired blocks
----------------------------------

Every figure in this section is from schematic netlists (transistors with estimated wire loads of 0.15 fF, nothing extracted) and the Verilated logic, at the loop's maximum step of 3.6 ps, run with ``signoff sim signoff/sesdtc.toml BENCH --corner C`` on a machine shared with six to twelve other simulations, so the CPU minutes are high. The figures that CI gives are in the README.

The settling run at tt before the kick slope (commit 033a7c7, one-window kick of 4.93 kHz a unit, prop 34, so the gear tripled prop; 80 cycles, 50.4 CPU-minutes) started 15.57 ps late and gave lock_error_ps 2.56 and lock_mean_ps -1.94. It settled within 5 ps in 31 cycles, and the model from the same state in 29 (step_error_pct 6.45). The error fell from 15.6 ps at cycle 2 to 0.3 ps at cycle 36 and never went below -2.7 ps, where the model's error stayed within 0.4 ps of it through the slew.

With the kick slope (commit da7f845, prop 44 and 46 at ss and ff, so the gear only doubles prop) and 70 cycles, the settling runs at ss and ff (41.4 and 44.4 CPU-minutes) slewed from 15.0 and 15.3 ps to the decision point by about cycle 55 and then held near -2.6 ps, so their lock windows (cycles 38 to 69) still held the slew: lock_error_ps 7.46 and 8.01, lock_mean_ps 1.03 and 0.55. The model, whose sampler decided at those biased means, led the runs by one to three cycles through the slew, and step_error_pct read 10.0 and 37.9 against the biased means. The run was then lengthened to 86 cycles, and it now has as many as its settling needs, at most 86.

The cycles bench with the gear kept (commit b858033, about 37 CPU-minutes) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - Limit
   * - count_errors
     - 0
     - 0
     - 0
   * - sign_errors
     - 0
     - 1
     - 0
   * - correction over 8 cycles
     - +0.652 ps (+112.7 kHz)
     - +0.901 ps (+155.8 kHz)
     -
   * - common drift over 8 cycles
     - -0.506 ps (87.5 kHz fast)
     - -1.135 ps (196.2 kHz fast)
     -
   * - lock_offset_ps
     - -0.209
     - -0.081
     -
   * - lor_cycles
     - 2.864
     - 3.833
     - at most 4
   * - min_pulse_pct
     - 44.02
     - 41.55
     - at least 40

Every decision at both corners had the right sign, and so did the correction. At ss the DCO drifted 196 kHz fast of its free run's figure, more than the correction, so the early start's error fell by 0.23 ps over eight cycles where its decisions asked for a rise, and the bench counts that start as a sign error. The drift is the DCO settling after start-up, which at ss goes on well past the sub-node's 4 ns (design failures).

The free run now reads its frequency from 16 to 24 ns, and the benches preset the 78 kHz kick. The cycles bench in the clean-clone CI run on af626bf gave the figures below; design runs at ss and ff before that commit gave the same figures, and the codes at ff come from one of them, which logged them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - prop, and with the gear
     - 41, 123
     - 41, 123
     - 43, 86
   * - late and early start against the decision point
     - +4.21 and -6.13 ps
     - +4.11 and -6.20 ps
     - +2.88 and -6.96 ps
   * - error moved over 8 cycles, late and early
     - -1.219 and +0.722 ps
     - -1.553 and +1.174 ps
     - -2.000 and -0.722 ps
   * - correction and common drift over 8 cycles
     - +0.971 ps (167.8 kHz) and -0.249 ps (43.0 kHz fast)
     - +1.364 ps (235.7 kHz) and -0.190 ps (32.8 kHz fast)
     - +0.639 ps and -1.361 ps (about 235 kHz fast)
   * - count_errors
     - 0 over both starts
     - 2 over both starts (0 over the late start)
     - 0 over both starts (printed before the stop)
   * - sign_errors
     - 0
     - 0
     - the bench stopped: the late start's tenth cycle came 0.12 ps from the decision point
   * - lor_cycles, min_pulse_pct
     - 2.864, 44.04
     - 3.833, 41.52
     - 2.803, 45.57 (printed before the stop)
   * - CPU of the bench
     - 42.7 minutes
     - 40.2 minutes
     - not printed (the bench stopped)

At tt and ss the residual is 43 and 33 kHz, and the early start's sign error at ss is gone. The two wrong increments at ss are a sample of the counter that read 31 for 63 (design failures, Sampler and counter). At ff the codes the logic drove were as planned, but the DCO ran fast of the free run's figure by 110 kHz once reset was released and by about 300 kHz once the gear had doubled prop, in both pb states (design failures, The cycles bench read a right correction as wrong at tt). The whole transistor loop at ff also slewed about a third faster than the settling run, which a kick that grows on the whole deck would explain; neither is explained yet.

With the counter's ripple clock, and sign_errors left unprinted rather than stopping the bench when a cycle comes within 1 ps of the decision point, the cycles bench in the clean-clone CI run on 88f5625 gave the figures below (design runs of the same netlists and benches gave the same figures):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - prop
     - 41
     - 40
     - 43
   * - late and early start against the decision point
     - +4.18 and -5.98 ps
     - +4.09 and -6.12 ps
     - +4.53 and -6.45 ps
   * - error moved over 8 cycles, late and early
     - -1.182 and +0.894 ps
     - -1.452 and +1.137 ps
     - -1.134 and -0.222 ps
   * - correction and common drift over 8 cycles
     - +1.038 ps (179.4 kHz) and -0.144 ps (24.9 kHz fast)
     - +1.294 ps (223.7 kHz) and -0.157 ps (27.2 kHz fast)
     - +0.456 ps (78.8 kHz) and -0.678 ps (117.2 kHz fast)
   * - count_errors
     - 0
     - 0
     - 0
   * - sign_errors
     - 0
     - 0
     - 1 (the early start's change)
   * - lor_cycles, min_pulse_pct
     - 2.864, 44.07
     - 2.841, 41.50
     - 2.803, 45.55
   * - CPU of the bench
     - 35.0 minutes
     - 30.8 minutes
     - 40.2 minutes

The count is right over both starts at every corner. At ff the common drift is again larger than the correction, so the early start's error fell where its decisions asked for a rise (pending track_sign).

With the gear tripling prop at ff (code clipped at 127), the eightfold first slew and the starts 6 ps out, the clean-clone CI run on 3ef0e8f gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - late and early start against the decision point
     - +6.27 and -7.73 ps
     - +6.10 and -8.14 ps
     - +5.67 and -8.17 ps
   * - error moved over 8 cycles, late and early
     - -1.749 and +0.913 ps
     - -1.413 and +1.086 ps
     - -1.632 and -0.483 ps
   * - correction and common drift over 8 cycles
     - +1.331 ps (230.0 kHz) and -0.418 ps (72.2 kHz fast)
     - +1.250 ps (216.0 kHz) and -0.163 ps (28.2 kHz fast)
     - +0.574 ps (99.3 kHz) and -1.058 ps (182.8 kHz fast)
   * - count_errors, sign_errors
     - 0, 0
     - 0, 0
     - 0, 1 (the early start's change)
   * - lock_offset_ps
     - -0.219
     - -0.122
     - -0.195
   * - lor_cycles, min_pulse_pct
     - 2.864, 44.01
     - 2.841, 41.48
     - 2.803, 45.54
   * - CPU of the bench
     - 33.9 minutes
     - 32.5 minutes
     - 39.2 minutes

The geared correction at ff grew by a quarter, and the drift with it, so the early start's error still fell (pending track_sign).

The cycles bench that judges the correction on the difference of the two starts and sets its fine code from a second free run with the logic acting gave the figures below in design runs at tt, ss and ff (``signoff sim signoff/sesdtc.toml cycles --corner C``, three runs side by side on the otherwise idle machine, schematic and Verilated RTL). The second free run then read four held cycles instead of the two it reads now, and the first ran to 24 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - second free run against the aim at the first fine code
     - +65.4 kHz
     - +61.2 kHz
     - +292.0 kHz
   * - late and early start against the decision point
     - +6.37 and -8.10 ps
     - +6.20 and -7.85 ps
     - +6.54 and -6.73 ps
   * - late and early change over 8 cycles
     - -1.470 and +1.670 ps
     - -1.574 and +1.586 ps
     - -1.059 and +2.269 ps
   * - correction, common drift
     - +1.570 ps, +0.100 ps (17 kHz slow)
     - +1.580 ps, +0.006 ps (1 kHz slow)
     - +1.664 ps, +0.605 ps (105 kHz slow)
   * - difference, and from the logged codes
     - -3.140, -3.256 ps
     - -3.160, -3.219 ps
     - -3.328, -3.267 ps
   * - count_errors, sign_errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - lor_cycles, min_pulse_pct
     - 2.841, 44.01
     - 2.818, 41.49
     - 2.781, 45.55
   * - CPU of the bench
     - 43.4 minutes
     - 40.4 minutes
     - 51.7 minutes

Every start stayed at least 3.5 ps on its own side of the decision point. The difference of the two starts' changes is what the codes predict within 0.12 ps, so the pb swing and the integral act on the whole deck as the dco bench's kick slope and K_fine say. At ff the residual that is left (105 kHz slow) is a third of the 300 kHz by which the second free run moved the fine code.

With the second free run reading two held cycles and the first stopping after its edge (commit c7982c1), the clean-clone CI run gave sign_errors 0 at tt, ss and ff, with the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - second free run against the aim at the first fine code
     - +122.8 kHz
     - +204.8 kHz
     - +263.7 kHz
   * - correction, common drift over 8 cycles
     - +1.500 ps, +0.062 ps (11 kHz slow)
     - +1.580 ps, +0.006 ps (1 kHz slow)
     - +1.289 ps, +0.287 ps (50 kHz slow)
   * - difference, and from the logged codes
     - -3.000, -3.256 ps
     - -3.159, -3.219 ps
     - -2.578, -3.267 ps
   * - count_errors, sign_errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - lock_offset_ps
     - -0.227
     - -0.123
     - -0.196
   * - lor_cycles, min_pulse_pct
     - 2.841, 44.01
     - 2.818, 41.49
     - 2.781, 45.54
   * - CPU of the bench
     - 41.8 minutes
     - 38.2 minutes
     - 45.2 minutes

The first free run now reads its frequency before the DCO has settled, so the second moves the fine code further (at ss by 7 codes back to where the design run had it). At ff the fine code came out one code higher than in the design run, and the difference of the two starts fell 0.69 ps short of what the codes predict, where the design run came within 0.06 ps. Why one fine code moves the whole deck's response this much is not known; it is of the size of the grid effects on the DCO's frequency (pending dco-grid).

The whole transistor loop (``make loop-transistors``, 70 cycles, started before the run was lengthened) set its fine code from two free runs at every corner: at tt from +342 kHz at fine 8663 to -1 kHz at 8649 (8648 from the mean), at ss from -193 kHz to -66 kHz, and at ff from +1.26 MHz at fine 7869 to -70 kHz at 7825.

The closed loops then ran 70 cycles from 15 ps late (commit da7f845, with the kick slope, the one-sided kick's take-back in the filter and the logic inputs loaded; schematic and Verilated RTL, 3.6 ps step, on the shared machine):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - start_error_ps
     - 15.69
     - 15.11
     - 15.59
   * - lock_error_ps (cycles 38 to 69)
     - 4.24
     - 8.40
     - 2.87
   * - lock_mean_ps (cycles 38 to 69)
     - -0.72
     - 5.30
     - -1.88
   * - CPU of the bench
     - 87.9 minutes
     - 80.2 minutes
     - 110.6 minutes

At tt the error slewed from 15.7 ps to the decision point by cycle 45 and then held between -1.9 and -2.8 ps, the lock offset on transistors, so the window's mean of -0.72 ps still holds the end of the slew. At ss the whole transistor loop slews more slowly than the settling run, about 0.18 ps a cycle, and it was still 3.3 ps late at cycle 69: the run was too short for ss, and its lock figures are those of the slew (within the 10 ps limit, but not a settled lock). At ff the loop crossed the decision point by cycle 41 and held between -1.5 and -2.7 ps, while the settling run at ff (fitted oscillator) took until about cycle 55, so on the whole deck the loop slewed about a third faster than on the fitted oscillator. A kick or K_fine on the whole deck that differs from the dco bench deck's would do this (the grid dependence of the DCO's frequency is one candidate), and it is not explained yet (pending loop-long).



CI budget
---------

CI runs every row at every corner on the 8-core machine. The budget is 75 minutes of wall time, 420 CPU-minutes in all and 45 CPU-minutes for any one bench run. signoff runs one bench a core. The clean-clone run of .ci/run on commit e660b2a, with nothing else running on the machine, took 3,792 s (63.2 minutes) of wall time and 282.0 CPU-minutes, inside the budget, and its longest bench run, the cycles bench at ff, took 33.9 CPU-minutes. It has the DCO's oxide run in the dco bench and the DCO's fine-bit drivers, whose 308 transistors cost every bench that simulates the ring a little more. The run on 4078155 (3,130 s and 250.6 CPU-minutes on the same kind of machine) was the first without the two stores of measurements, with the model bench measuring the DCO only at the bands of the FCWs it prints, and with the rows bandwidth_fcw, bandwidth_dco_noise, bandwidth_sampler_noise and spur_fcw. The machine it ran on ran every bench in about half the CPU time of the one the run on c29e5d8 had (4,273 s and 424.6 CPU-minutes), so the two runs' figures do not compare bench by bench; on b877983, with the stores, a machine of this speed took 2,774 s and 253 CPU-minutes.

The changes that took the cost down, none of which moves a figure:

- On 77108a2: the loop and cycles benches of one corner started from the same measurements (band search, DCO table, kick slope and DTC step), which the first bench to need them kept in build/presets for the other. That store has been taken out since, because benches share no results: each bench now measures its own presets again (loop.measure_presets), about 4.5 to 7.5 CPU-minutes a bench.
- On 77108a2: the model bench measures the DCO, the sampler and the DTC in three branches side by side, since none needs another's result, and prints each branch's log whole in that order (blockparams.branches). Each part's CPU is the user time of its own ngspice runs (os.wait4), so parts run side by side are told apart (tests/test_blockparams.py).
- On 77108a2: a bench's first ngspice run starts at once, and a further one side by side with it only once the kernel's count of runnable tasks has shown an idle core three times a second apart (benches/ngrun.py, tests/test_ngrun.py). .ci/run lets each bench use up to three runs that way (SESDTC_JOBS=3).
- On c29e5d8: the tap-skip fault is judged on the spur at tt (row spur_tt), the corner where it moves the spur most, so the faults' phase runs one model bench in place of three. The model bench also kept its DCO and sampler branches in build/blocks under a digest of what they simulate, so the faulty copy, which signoff makes with the build folder, read both branches and measured only its DTC (4.8 CPU-minutes, and 299 s for the faults' phase where it took 693 s). That store has been taken out too, because a fault's copy must measure everything its row uses: the faulty copy now measures every branch again.
- On c29e5d8: the cycles bench stops 4.5 reference periods after its last edge in place of five, and .ci/run builds with make -j (1.3 minutes of build and tests, about 4 before).

Without the stores the cycles bench measures its presets again. A design run of the presets alone at ff (loop.measure_presets on the ff header and the cells of the model bench, schematic, on commit 732b8d2, one ngspice run at a time on the shared machine) took 3.1 CPU-minutes: 36 s for the band search, 12 s for the DCO table, 110 s for the kick slope and 31 s for the DTC step, and it gave band 41, prop 43 and K 310.4. The cycles bench at ff, 39.6 CPU-minutes with its presets read in the run on c29e5d8, therefore comes to about 43 to 44 with them measured, under the 45 of one bench run but with little room. Nothing else that the bench measures could go without moving a figure: each of its three logic builds (about 12 s of CPU each) carries reset values that the presets or the run before it decide, and every run and measurement feeds the presets, the fine code or the start phase. None of this has run in CI yet.

The CPU minutes below are those each bench printed in the run on e660b2a (for the dco and model benches and the fault, their ngspice runs alone), beside the sums of the run on c29e5d8 on the slower machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - Sum
     - Sum on c29e5d8
   * - dco (probes, band table and oxide run, ngspice)
     - 12.0
     - 13.3
     - 11.4
     - 36.7
     - 57.1
   * - dtc
     - 3.3
     - 4.2
     - 2.7
     - 10.2
     - 24.4
   * - dtc, wire loads doubled
     - 4.0
     - 5.1
     - 3.7
     - 12.8
     - 25.0
   * - model (ngspice, the bands of the FCWs it prints; every band on c29e5d8)
     - 11.8
     - 11.6
     - 11.7
     - 35.0
     - 79.6
   * - loop (settling run, 64 reference cycles, with its own measurements)
     - 20.0
     - 20.1
     - 20.5
     - 60.6
     - 114.1
   * - cycles (with its own measurements; read from the loop bench's on c29e5d8)
     - 27.7
     - 25.9
     - 33.9
     - 87.5
     - 107.0
   * - fault dtc_tap_skip (model bench at tt, ngspice, every branch; DTC alone on c29e5d8)
     - 17.3
     -
     -
     - 17.3
     - 4.8

These add up to 260.0 CPU-minutes; the rest of the 282.0 is the build, the tests, the model runs of the model bench, the logic bench and the logic fault. The wall time splits into 5.1 minutes of build and tests, 47.9 minutes of rows (2,876 s) and 10.2 minutes of faults (611 s). The rows' phase is longer than its 282 CPU-minutes over eight cores would need, because the three cycles bench runs, the longest, end it.

On c29e5d8, on the slower machine, the fault's 56.6 CPU-minutes less and the cycles bench's shorter tail are offset in part by a slower machine: the benches that ran as before took 4 to 12% more CPU than in the run on 77108a2, summed over the corners (the loop bench 114.1 minutes against 110.0, the dco bench 57.1 against 51.7; one bench run from 9% less to 26% more), although each printed the same figures. A run costs more CPU the more runs share the machine. Design runs here on 2026-12-22, with nothing else running, measured that on copies of one deck (the cycles bench's first free run at ff from the run on c7982c1, cut to 2 ns, schematic): one copy alone took 17.7 s of user time, four side by side 17.4 to 18.3 s, six 18.3 to 21.6 s, and eight 18.8 to 27.7 s and, again, 19.4 to 26.3 s (22.2 and 22.3 s on average). Later that day, before the CI run on c29e5d8, eight copies took 19.2 to 26.3 s (23.6 s on average), and eight each pinned to a core of its own 18.6 to 27.4 s (23.1 s), those on cores 3, 4 and 7 near 18.7 s and the other five near 25 s, so pinning does not help; five took 19.4 to 20.4 s, six 19.4 to 26.0 s and seven 20.3 to 24.9 s. With all eight cores busy a run costs about a quarter more CPU than alone, and how much more varies from run to run. The design runs at tt on 77108a2 (three benches on the machine) took 16.7 CPU-minutes for the model bench's ngspice runs, 25.6 for the loop bench and 26.9 for the cycles bench, against 26.2, 38.5 and 35.3 in this CI run beside seven others, with the same figures to the last digit.

On e660b2a both the wall time and the CPU are inside the budget, on the faster of the two machines. The run on c29e5d8 was the third recorded attempt at the budget on the slower one (Design failures, CI over its budget on this machine), and at the ratio the two machines showed on the same work (2,774 s and 253 CPU-minutes against 4,273 s and 425 on b877983 and c29e5d8) this run would take about 95 minutes and 470 CPU-minutes there (an estimate, not a run), so ci-budget stays pending with both runs' figures. The specification's 30-minute aim is missed by 1.7 times (finding Q5).

Profile of the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design runs at tt on commit 4b7705b (schematic, one ngspice run a core):

- The whole bench took 35.8 CPU-minutes with one to eight other ngspice runs beside it at different times: 6.0 for the measurements and the free run, and 29.8 for the closed loop's 89 reference cycles (86 and three before the first edge), about 20 s a cycle. In the clean-clone CI run it printed 57.4. One run's CPU time grows with the others' on the shared cores: six copies of a 40 ns slice of the deck beside two other benches took 209 to 258 s each against 171 s alone, and the measurements of the loop and cycles benches took 6.7 to 7.5 CPU-minutes each with nine runs on the eight cores against 4.5 with fewer.
- Where the time goes, from 40 ns slices of the closed-loop deck (10 reference cycles, 11,522 time points, 3.3 Newton iterations a point): 171 s for the whole deck, 31 s with the DTC replaced by an ideal follower of fref, and 149 s with the output buffer removed. The DTC's 477 transistors take 82% of the run, the output buffer's 56 take 13%, and the oscillator, counter model, bridges, logic, sampler and bias 5%. Device evaluation (matrix load) is 90% of the time; the solver 5%. Without the behavioural counter the deck took 6% fewer iterations, and with a 10 ps oscillator edge in place of the fitted 4.4 ps, 7% more.
- The step is rigid because the devices give no truncation error. A 10 ps maximum step with trtol 1, to let the wire capacitors' truncation error set the step, took 4,221 time points for 40 ns of the DTC alone against 11,214 at 3.62 ps, but moved a DTC delay by 23 ps, so the rigid 3.6 ps grid stays.

The run therefore costs 20 to 28 s of CPU a reference cycle, whatever the cycle holds, depending on the load of the shared cores, and can only be shortened in cycles. It runs as many as the model takes to settle from the same preset state, 30% more and the 32-cycle window, at most 86 (section Settling run). At ff the acquisition gear could only double prop (three times 43 exceeds 127), so the run settled in about 47 cycles and needed 85; with the measurements that took 47.8 CPU-minutes in a design run beside five to eight other runs, 43.8 in the clean-clone CI run on 88f5625, just under the 45 of one bench run, and 48.7 in the second clean-clone run, over it. The gear now triples prop at ff with the code clipped at 127, and the first slew steps its integral eight times faster, so the run at every corner settles in under 30 cycles and has 64, which took 35.8 to 38.4 CPU-minutes in design runs (section Settling run). The band search of the measurements now interpolates the band from two probes in period and takes four or five runs in place of seven, about 1 CPU-minute less in each loop and cycles bench.

Runs on the first DCO
---------------------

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

Earlier result of the whole transistor loop
-------------------------------------------

The 140-cycle run of the whole deck on transistors at the typical corner (loop.py at tt_0p70v_25c, schematic netlists with the Verilated logic, alpha from a quarter fine LSB a cell) gave start_error_ps 15.6, lock_error_ps 8.29 and lock_mean_ps 7.75 with band 81, fine 2528, K_fine 41.4 kHz, alpha 13, DTC LSB 0.733 ps and K 246.7. The error reached its final value in about 60 cycles, and the closed loop took about 75 minutes of CPU. The 7.75 ps that remains is a static offset between the vdd/2 crossings and the sampler's decision point, described in the design failures.
