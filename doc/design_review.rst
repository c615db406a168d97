Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan. Each of them worked concrete cases through it and reported only faults they could show with a failing case. The plan was fixed for every finding below, and no limit was eased. A second reading of the plan against the specification added cases C1 to C4, which were found by reading alone and then checked against the design as built.

The last column names the test or run that covers each finding. "Pending" means the part that would cover it is not built yet, and the item stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With K 10% high at FCW 21+1/256, the loop centres the mean error, so the reference lands late for x > 0 and early for x < 0. The decision b is +1 and -1 there, b x is positive both ways, and an update K += mu b x runs K into its clamp (about -26 dBc with K 5% high).
     - The LMS update is K -= mu b x, with b = +1 when the DCO edge comes before FREF_D.
     - Logic unit test dtc_lms. Logic bench around the model: K from 10% and 20% both ways at FCW 22.2998, and from 10% both ways at FCW 21+1/256 on the typical and the measured tt and ss tables, all within 0.35%. The LMS also runs in PHASE_ACQ after the phase search, so a wrong K that keeps the monitor from declaring lock is still corrected. Pending: cycles.sign_errors on transistors.
   * - R2
     - serious
     - With K held in 9.10 fixed point, one update (mu x, at most 2^-13) is below one LSB. Rounded, K never moves. Truncated, it drifts down one code every 2,000 cycles whatever the error.
     - K is held in 9.26 and the DTC multiplier takes K rounded to 9.10.
     - Logic unit test dtc_lms (equal updates of both signs cancel, K at its exact value stays within 0.1 code over 10^6 cycles). The logic bench holds an exact K within 0.028 code at FCW 22.2998 and 0.027 code at FCW 21+1/256 over 10^6 cycles at mu 2^-14, with the LMS correlating b with the fast part of x, because the slow part carried the loop's own limit-cycle pattern and walked K 0.134 code. Pending: K still creeps toward a balance point about 0.15 code low at FCW 21+1/256, and the dependence on the fraction of T_V / LSB (up to 0.27 code in model runs) is left to the DTC code rounding.
   * - R3
     - serious
     - The bandwidth is proportional to alpha K_fine T_V / sigma_e, which leaves alpha K_fine a window of about 6%. Alpha in whole fine LSBs gives 1.98 MHz or 5.3 MHz at the ends of the sigma_e range.
     - A proportional bank sets alpha in fine steps. The band search measures K_fine and sets alpha for alpha K_fine = 78 kHz x FCW/22, lowered from the plan's 130 kHz because the measured sigma_e is 0.5 to 1.1 ps rather than 1 ps.
     - Model bench bw_mhz at every corner (row bandwidth). The band search in the logic and the closed-loop bench set alpha from the K_fine they measure.
   * - R4
     - serious
     - Six band bits need a 1.9% step, which grows to 2.55% at the slow corner against a 2.5% fine span. Adjacent bands no longer overlap.
     - Seven band bits with a step of at most 1.3% at typical, and a fine span of at least 2.5% at the slow corner.
     - dco bench: fmin_ghz, fmax_ghz, overlap_pct at every corner. Pending: the crossing of passives against transistors.
   * - R5
     - serious
     - At the slow corner and FCW 24.0 the search keeps the band above the target, whose fine range misses it. FREQ_ACQ never ends. An FCW write while locked hangs the same way.
     - The search takes the nearer of the two bracketing bands, and the sequencer returns to BAND after an FCW write or a fine code at its clamp for 64 cycles.
     - Logic testbench: band search over FCW 20 to 24 with three band tables, FCW writes and the fine clamp in the system testbench. Logic bench around the model: cold start 0.9 band step off and FCW writes while locked, which relock in 2,640 to 2,736 cycles (limit 3,000) with the acquisition gear.
   * - R6
     - major
     - The counter's staggered samples change 20 to 95 ps after ckr while the logic captures on the same edge, so reads mix two cycles and lock is never declared.
     - The counter re-registers all six bits once, after the stagger, and the logic captures cnt and q on the falling edge of ckr.
     - counter bench count_errors and stagger_ps, the closed loop on transistors. Pending: cycles.count_errors, flow input delays.
   * - R7
     - serious
     - A bang-bang loop slews about 0.09 ps a cycle, so a 20 ps start, a 32-cycle window and a 20 ps step need about 500 cycles, and the transistor run would take 28 to 100 minutes a corner.
     - A shorter run plan, timing of the first 20 ns before the long run, and the two-run scheme where the projection exceeds 30 minutes.
     - The closed-loop bench prints the cycles to settle after the start and after the step, and the acquisition gear shortens the slew from a 15 ps start and takes back the integral of that first slew, so the model settles within 5 ps in 42, 30 and 39 cycles and averages within 0.3 ps of the decision point over cycles 64 to 95 at tt, ss and ff. The CPU figures are in Closed loop in ngspice, section CI budget.
   * - R8
     - major
     - A fine LSB of 7 ppm is 13 aF on the ring, far below one fin's gate and the wire load on a switched net. Bits built apart make the 2047 to 2048 carry about 50 LSB.
     - Fine and proportional loads hang on one sub-node per stage behind a series capacitor, and each bit is one device whose size is its weight.
     - dco bench DNL at codes 64, 1024 and 2048. Pending: the same with wire loads doubled.
   * - R9
     - major
     - With the registers on ckr, writing the DCO enable to 0 stops ckr, so the write back to 1 is never seen. When FREF stops, status still says locked, and the count across the outage leaves a false offset.
     - Registers on the APB clock with synchronisers, loss of reference as a port and a sticky bit, and R_R re-aligned to R_V on leaving HOLD.
     - Logic testbench: registers on pclk, dco_en 0 then 1, FREF stopped for 1 us with the status read during it, HOLD and re-alignment. Logic bench around the model: the same cases.
   * - R10
     - major
     - The spur budget used a flat in-band transfer. The closed loop peaks 1.2 to 1.6 dB at 977 kHz, so 2.0 ps of INL with mismatch gives -34.4 dBc.
     - The budget includes the peaking: INL at most 1.0 ps nominal and 1.7 ps with mismatch, tap devices split into parallel instances.
     - dtc bench INL. Pending: model spur with injected INL, mismatch bench. The taps are not split yet (see the DTC notes).
   * - R11
     - major
     - In band search at the fast corner the top band runs near 12 GHz, so a 5-cycle ckv8 timeout flags loss of reference in the middle of acquisition.
     - A timeout of 8 ckv8 cycles before frequency lock and 5 after, the toggle taken from FREF, the flow timing ckv8 at 0.65 ns.
     - lor_detector testbench: no flag at ckv8 1.5 GHz, flag on ckv8 edge 8 after lock. Logic bench: band search across the top bands of the ff table. Pending: cycles.lor_cycles on transistors (cycles bench outside CI).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 20

   * - No.
     - Failing case
     - Fix
     - Status
   * - C1
     - The bandwidth formula needs the DCO to move by plus or minus alpha K_fine for each decision. A proportional cell that moves f by a quarter LSB when pb toggles gives only plus or minus an eighth about the mean, so the loop has half the planned gain (about 1.5 MHz) and 24 cells cannot reach the target at the slow corner.
     - Each proportional cell moves f by half a fine LSB when pb toggles, so a decision is plus or minus a quarter LSB a cell. The loop sets alpha in those units. The model must take alpha K_fine as half the measured pb swing.
     - The DCO's prop code is binary in 1/16 LSB, and a decision moves it by plus or minus half the pb swing. The dco bench prints prop_step_khz, and the model and the loop bench take half the measured pb swing as the kick.
   * - C2
     - After the reference stops and returns, the sequencer is still in TRACK because ckr stopped too. The detector drops its flag within a few ns of the first edges, before the sequencer has seen it, so the serializer gets an unlocked clock until the sequencer reaches HOLD.
     - The loss is latched in the ckv8 domain and keeps the output gated until the sequencer has acknowledged HOLD and withdrawn its output request.
     - Built in lor_detector and the sequencer. Logic testbench and logic bench: FREF stopped for 100 ns and 1 us, out_en low until TRACK after relock.
   * - C3
     - With a 2.5% fine span the nearer band can leave only about 0.4% of span on one side, so a few mV of supply drift or a change of temperature after lock drives the fine code to its clamp and the sequencer back to BAND.
     - Widen the fine bank for half a band step plus the drift after lock, and add a case that drifts supply and temperature while locked.
     - Fixed with a 14th fine bit (fine13, 2048 fins on the first sub-node, centre code 8192). The bank spans 9.03% at typical (dco bench, schematic), 4.32% below the lock code and 4.71% above it, against the 3.8% needed (fine_room_pct 0.75). The logic bench ramps supply and temperature while locked until the loop lets go. On the measured tables it holds 1.68 and 1.17 units of 10 mV and 20 K toward a slower and a faster DCO at tt, and 1.68 and 1.80 at ss; on the hand-written tables 2.36 and 1.81 at tt and 2.83 and 2.52 at ss. Every drift case passes. In the clean-clone CI run on commit 7419edf the dco bench gives fine_room_pct 0.75, 1.27 and 0.48% at tt, ss and ff.
   * - C4
     - The transistor lock rows started 5 ps from lock against a 10 ps limit, so a loop whose decisions never reach the DCO would still pass.
     - The closed-loop run starts 15 ps from lock, above the limit, and the bench checks that the error at the first cycle the loop acts on is within 3 ps of that.
     - Fixed in the closed-loop bench.

Findings on the first loop
--------------------------

The first closed loop on transistors (lock_error_ps 8.29 ps at the typical corner) was read as a design review of the six subcircuits, the benches, the logic and the loop bench, with the DTC bench rerun at the corner crossings. Each finding below names the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - The integer error only stepped the integral, and the counter already integrates frequency, so acquisition was an undamped double integrator. At ss a start half a band step off rang with a 240-cycle period that never decayed.
     - A linear proportional-integral path on e_I during frequency acquisition (damping 0.62 to 0.78 over K_fine 33 to 52 kHz), handed over to the bang-bang path through a phase search.
     - Logic testbench (acquisition from plus and minus 44 MHz at K_fine 33, 43.5 and 52 kHz, overshoot at most one cycle of e_I) and the logic bench around the model (start half a band step off). After the hand-over the acquisition gear raises prop by m and rho by m squared until q has reversed 16 times, with an overshoot of at most 0.01 cycle in the logic bench. The take-back of the first slew acts in TRACK only, so this hand-over is unchanged.
   * - L2
     - serious
     - Fine bits, proportional cells and DTC trims had fractions of a fin, which cannot be drawn.
     - Whole fins everywhere. The DCO divides capacitively through two sub-nodes, and the DTC's fine stage is built from whole load units.
     - tests/test_nfin.py on every netlist in spice/, with a garbled and a fractional case. dco and dtc benches at three corners.
   * - L3
     - serious
     - ckvb passed two inverters and ckv three, and only ckv carried the counter and output buffer, so the sampler decided about 8 ps from ckv's mid-swing crossing (the 7.75 ps lock offset).
     - dco_outstage gives both outputs matched paths, cross-coupled pairs and a dummy load on ckvb.
     - dco bench skew_ps (0.37 to 0.53 ps at three corners); sampler bench and model bench offset through the DCO's output stage; the decision point in the loop bench's free run (-0.20 ps at tt). The settling run at tt on the 14-bit DCO locks at a mean of -1.94 ps over its last 32 cycles, where the StrongARM decides 50/50 (-1.45 ps through the DCO's output stage on the model bench), and the cycles bench on the whole transistor deck at tt gives a geometric decision point of -0.22 ps (the decision point against ckv's vdd/2 crossing, mean of ten cycles, outside CI; Closed loop in ngspice, section Results on the repaired blocks). The sampler bench now bisects its flip through the DCO's output stage and gives -2.32, -3.10 and -1.23 ps at tt, ss and ff (M13). Pending: the lock offset on transistors at ss and ff.
   * - L4
     - serious
     - Benches used 0.25 to 4 ps and the loop 3.6 ps, while the DTC gain moved 1.7% and the DCO frequency 0.1% between 1 and 3.6 ps.
     - One maximum step for every bench and the loop, found by halving until no figure moves by a tenth of its budget.
     - make timestep (doc/timestep.rst): 1 ps is converged for every figure at tt and ss. Pending: the benches run at 2 to 3.6 ps, because 1 ps would cost about three times the CI budget.
   * - L5
     - serious
     - Alpha in quarter LSBs rounds by up to 4.5%, and K_fine measured at the centre code with 512-cycle counts adds more, up to 9% in all.
     - A 7-bit binary prop code in 1/16 fine LSB, and K_fine measured around the lock code with split-window counts.
     - Logic testbench (alpha K_fine within 2.1% of 84 kHz x FCW/22 over FCW 20 to 24 on three tables) and logic bench (within 1.9%). The prop unit is now read as a slope over four prop codes (M3): 0.982, 1.023 and 0.948 of a sixteenth of an LSB at tt, ss and ff, and the presets take the measured kick, so alpha K_fine does not depend on it. With the fine bank's oxide bias and its second sub-node on a bias of its own it is 0.983, 0.972 and 1.007 (dco_char design runs, DCO notes, Results), within 4% at every corner.
   * - L6
     - serious
     - The DTC's INL was not measured, and its fine span did not track one tap (0.997 to 1.071 of a tap).
     - Coarse taps and a balanced select tree, then a fine stage on five nodes whose units scale like a tap; inl_pp_ps printed over the codes the loop uses.
     - dtc bench inl_pp_ps and fine_span_ratio at three corners and two wire loads (rows dtc_inl and dtc_inl_wire2). Pending: the INL is met at tt only.
   * - L7
     - serious
     - CI took 88 minutes on 8 cores for the typical corner alone.
     - The two-run scheme, with the whole transistor loop as a make target.
     - The budget was replaced by M14. CI now runs the settling run and the cycles bench at every corner; .ci/run prints nproc, wall and CPU time.
   * - L8
     - minor
     - The fine stage of the DTC came before the coarse taps.
     - Reordered: taps first, fine stage after the select tree.
     - dtc bench.

Findings on the logic, model and corners
----------------------------------------

The design with its logic and model in place (spur, jitter and bandwidth at FCW 21+1/256 at three corners, lock at tt) was read again as a design review of the subcircuits, the benches and their measurement code, the logic, the model and the documents, with the model run at other FCWs, gains and noise levels. A reader given only the specification and the revised plan then hunted faults in the bandwidth control and the CI budget (P1 to P5). Findings M1, M2, M11 and P1, P2, P5 belonged to the bandwidth control and other work not built at the time; the table gives each one's state now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - The bandwidth row is judged at FCW 21+1/256 only. At an integer FCW sigma_e falls, and the model gives 5.47 MHz at ff at FCW 22.
     - A bandwidth control in TRACK that measures the loop gain and sets alpha.
     - The bandwidth control (kick from K FCW and the correlation trim): bw_mhz at 21+1/256 and bw_fcw_mhz at FCW 20, 22 and 24 at every corner in the model bench, with the model bench's rows bandwidth_fcw, bandwidth_dco_noise and bandwidth_sampler_noise at every corner; python3 tools/bandwidth_cases.py over the 40 cases on the committed parameter files, 2.23 to 3.98 MHz (commit 6beea57, model), and 2.13 to 3.92 MHz on those of make model-params on e10bf2b (model).
   * - M2
     - serious
     - With 3 dB more DCO noise than the estimate the model gives 1.54 MHz at ss.
     - The bandwidth control, and a list of every noise source the estimate leaves out.
     - Row bandwidth_dco_noise (the DCO noise 3 dB above and below its estimate at four FCWs and every corner); Noise estimate notes, list of the sources left out.
   * - M3
     - serious
     - The proportional kick was read as one window's step. ngspice takes a rigid grid on this kit, the ring period beats with it, and sub-nanosecond windows scatter by tens of kHz, so the kick of the settling run, the model and prop_ratio carried up to 32% error.
     - dcochar.kick_slope: the slope of the pb swing over prop codes 32, 64, 96 and 127, each pb 1 window less the mean of the pb 0 windows either side, 1.5 ns windows with the grid-phase terms fitted (grid_fit). The dco bench, the model bench and the loop benches' presets take it.
     - tests/test_dcochar.py (grid_fit on synthetic edges with a known grid error recovers a small step within 1%, where the plain fit is off by more than 3%; kick_slope in both orders; garbled and missing edges). dco bench at three corners: 3732, 3757 and 3559 Hz of swing a unit, prop_ratio 0.982, 1.023 and 0.948, against 1.049, 1.118 and 0.980 from one window. Pending: prop_ratio at ff is 5% low.
   * - M4
     - serious
     - The model settled a 15 ps start in 42, 30 and 39 cycles and the settling run in 28, 41 and 28.
     - The model now starts from the settling run's own codes, oscillator table, DTC delays and start error, with its sampler deciding at the run's lock mean. The cause of the gap was found on the way: the proportional bank adds its swing only while pb is high, but the model's kick was symmetric, so when the acquisition gear stepped down from 3 alpha to alpha the transistor DCO fell 2 alpha K_fine below the model's. The model's kick is now one-sided, and the loop filter takes the mean of a prop change back from the integral.
     - step_match at every corner in CI (the settling run's step_error_pct). At tt (loop bench, schematic, before the kick slope): 31 cycles in the run and 29 in the model, 6.5%, with no overshoot past the lock mean.
   * - M5
     - serious
     - A DCO table step of 8% or more leaves the loop in FREQ_ACQ for 30,000 cycles with e_I wrapping.
     - e_I is unwrapped from edge to edge and held to -32 .. 31. The fine clamp starts a band search when the code sits at 0 or 16383 on 64 edges of a 128-edge window. A watchdog sends FREQ_ACQ back to BAND after 4,096 reference cycles without the hand-over to PHASE_ACQ, about 20 times the longest acquisition in the model, and sets FLAGS bit 5 until it is written 1 (or rst_n or dco_en 0). After a loss of lock the loop keeps the prop code of its last gain measurement (alpha = prop/16 fine LSB), geared by the acquisition gear in PHASE_ACQ. K keeps its value, and only reset loads it from DTC_K (reset value 300.0).
     - Logic bench m5_table_step_up_8 to m5_table_step_down_20: relock within 3,191 cycles (2,710 to 2,902 in the model with the Verilated RTL). tests/rtl phase_tracker (saturation both ways), sequencer (clamp window, watchdog), system (watchdog flag).
   * - M6
     - serious
     - With calibration failed (K saturated) lock and out_en stay high while the error spans 78 ps.
     - The phase monitor sets a calibration fault when K rounded to 9.10 sits at 0 or 511.999 on 512 of a window of 1,024 decisions, and clears it after a window with fewer. The fault holds locked and out_en low and is read in STATUS bit 8 and FLAGS bit 6. A preset start with K in range is untouched. The residual b x is not used, because at an integer FCW it measures a frequency drift rather than the gain.
     - Logic bench cal_dtc_too_short_gated, _status, _tracking and the listed miss _error_bound, and cal_preset_output_open. tests/rtl phase_monitor and system (calibration fault and its clearing).
   * - M7
     - serious
     - track_sign compared q with the timing error only, so a correction of the wrong sign (pb inverted) passed, and the run started on one side only.
     - The cycles bench starts 4 ps late of the decision point for ten cycles, then a reference step of 8 ps puts it early for ten more. Over each start the change of timing error between cycles eight apart, at the same DTC code, must have the sign the decisions ask for. The logic keeps its acquisition gear, so the correction is the geared kick.
     - cycles bench at every corner in CI (row track_sign). tests/test_cycles.py, with a run whose correction has the wrong sign (late, q = 0, error growing), which counts. Design runs: 0 at tt (commit b858033) and ss (free run read from 16 to 24 ns), and 1 at ff, where the whole-deck DCO runs fast of its free run once the logic acts; the correction is now judged on the difference of the two starts (N1). A cycle within 1 ps of the decision point or an undecided change now leaves sign_errors unprinted, so track_sign fails there while the bench's count, loss-of-reference and pulse figures stand. The count, now checked over both starts, found a sample of the counter that read 31 for 63 at ss; the ripple is now clocked through the same two gates by which ckr lags the falling ckv edge, the counter bench samples 63 just before the wrap with ckr late in the period (count_errors 0 at tt, ss and ff, 8 at ss before the fix), and the cycles bench gave count_errors 0 at tt and ss (design runs).
   * - M8
     - major
     - range_ps came from code 511, which was never simulated, and the table's split into tap arrivals and fine paths was checked at three codes against an unenforced 0.5 ps.
     - Codes 0 and 511 simulated directly, one code on every tap, each fine code on two taps, and every simulated code checked against the table rebuilt from the other cycles.
     - Rows dtc_split and dtc_split_wire2 (split_error_ps at most 0.1 ps). tests/test_dtcchar.py. Pending: 0.110 ps at tt and 0.185 ps at ff at the bench's 2 ps step (0.048 ps at ff at 1 ps).
   * - M9
     - major
     - q, cnt, ckv8 and ckr drove bridge inputs with no capacitance in the loop decks, and a configuration variable could put behavioural blocks under the lock rows.
     - Every net the logic reads carries 1 fF (the kit's DFFHQNx1 has 0.56 fF on D and 0.47 fF on CLK at tt) and its wire load. The judged loop bench has no behavioural blocks; make loop-behavioural runs them with no rows.
     - Reading of benches/loop.py (deck_text) and signoff/sesdtc.toml.
   * - M10
     - major
     - The corner crossings ran on the 13-bit DCO, whose fine room was negative, while the README said every DCO figure held there.
     - Crossings rerun on the 14-bit DCO and the claims corrected.
     - make crossings (Corner crossings): the fine room misses at ss_0p665v_m40c (-0.53%) and holds at ff_0p735v_m40c_rc1p2 (0.44%). Pending: the dco bench at the other two crossings.
   * - M11
     - major
     - Open band plates and the fine bank's oxides see up to 40% over the supply.
     - Fixed. The open plates sit at vdd/2, the first sub-node at 0.43 vdd and the second at 0.15 vdd, each from a divider of its own, and the fine bank was re-trimmed for the bias: pmos_slvt capacitors with twice the fins, a larger ring and a smaller fixed load to keep the band range, and the prop enables buffered in their cells (dco notes, section Oxide voltages; design failures, Gate oxides of the DCO past the supply).
     - The dco bench's oxide run and the project's row dco_oxide (oxide_ratio at most 1.1) at every corner in CI.
   * - M12
     - major
     - The model's files hold three bands, so it cannot run over the FCW range.
     - The model bench measures every band that FCW 20 to 24 can need.
     - The model_range bench (make model-params) measures every band whose fine range reaches into 5.0 to 6.0 GHz widened by the drift of 10 mV and 20 K, at fine codes 0, 8192 and 16383 (bands 69 to 107 at tt, 105 to 127 at ss and 4 to 70 at ff). The model locks at FCW 20, 22 and 24 and at 20+3/1024 and 23+1/512 at every corner, and ``make spur-sweep-all`` records the fractional spur over the range (Loop model, sections FCW range and Fractional spur over the range). The committed parameter files come from that bench. In CI the model bench measures only the bands of the FCWs it prints (S2), and runs the model at FCW 20, 22, 24, 21+1/256, 20+1/1024 and 23+1023/1024 at every corner.
   * - M13
     - major
     - The sampler bench checked its decision 2 ps either side of the pin crossing rather than of the flip.
     - The bench bisects the flip and checks the decision 2 ps either side of it, and prints offset_ps.
     - sampler bench at three corners: the decision holds at every corner, and the offset is -2.32, -3.10 and -1.23 ps against its own 2 ps budget. Pending: the offset at tt and ss (sampler-offset).
   * - M14
     - serious
     - CI at 180 CPU-minutes could not hold every row at every corner.
     - CI on the 8-core machine within 75 minutes of wall time and 420 CPU-minutes, no bench run over 45; the settling from the start error is the compared step; a measured cost table.
     - .ci/run prints nproc, wall and CPU time; the cost table in Closed loop in ngspice, section CI budget. The clean-clone run on 88f5625 took 64.2 minutes and 387.9 CPU-minutes, and its longest bench run, the settling run at ff, 43.8 CPU-minutes; a second run on 73be02f, same figures, took 70.0 minutes and 417.7 CPU-minutes, and its settling run at ff 48.7. With the gear tripling prop at ff and the eightfold first slew the settling runs have 64 cycles, and the run on 3ef0e8f took 63.9 minutes and 389.1 CPU-minutes, its longest bench run (the cycles bench at ff) 39.2; the CPU room is about the spread between runs (pending ci-budget). The settling run has as many cycles as the model's settling from the same state needs (stepmatch.run_length, tests/test_stepmatch.py). The run on c7982c1, with the circuit fault, the model's range runs and the cycles bench's second free run, took 92.8 minutes and 477.5 CPU-minutes with nothing else running, and its cycles bench at ff 45.2. The run on 77108a2, where the loop and cycles benches share their preset measurements, the model bench measures its blocks side by side and a bench uses idle cores for more runs, gave the same figures in 80.0 minutes and 468.7 CPU-minutes, its cycles bench at ff 41.7. The run on c29e5d8, where the tap-skip fault is judged at tt and measures only its DTC again, gave the same figures in 71.2 minutes, inside the budget, and 424.6 CPU-minutes, 4.6 over it, its cycles bench at ff 39.6; after three attempts the CPU stays pending (ci-budget).
   * - P1
     - serious
     - A control that holds the rate of equal decisions mistakes white sampler noise for gain.
     - The control correlates a known perturbation with the decisions.
     - The trim correlates a pseudo-random prop perturbation with the next decision; row bandwidth_sampler_noise (0, 0.2 and 0.4 ps of white sampler noise at ss 21+1/256 and ff 22).
   * - P2
     - serious
     - With K 10% high the control raises alpha and slows the LMS ninefold.
     - The control starts after the LMS has converged and freezes when it rises.
     - Logic bench r12_trim_k_*: K from 10% and 20% high and low reaches 0.5% on the same cycle with the trim on and frozen, because the trim starts only after the LMS residual has stayed balanced.
   * - P3
     - serious
     - A settling run plus a separate step cost at least 57 CPU-minutes a corner.
     - The settling from the start error is the step the model is compared on.
     - loop bench: no second step in CI, step_error_pct from the settling.
   * - P4
     - serious
     - The CI totals did not add up.
     - A per-bench, per-corner cost table measured in CI.
     - Closed loop in ngspice, section CI budget.
   * - P5
     - major
     - rho following alpha squared changes the damping when alpha compensates a gain.
     - rho follows alpha in proportion under the bandwidth control.
     - The trim scales prop and rho by one factor. The model bench logs the closed-loop peaking beside every bandwidth (at most 2.5 dB over the 40 cases).

Findings after the corners in CI
--------------------------------

With every corner's loop rows in CI (a clean-clone run on a quiet machine took 32 minutes and 184 CPU-minutes), the cycles bench, the CI budget, the bandwidth and the spur over the FCW range were read again (N1 to N6), and a reader given only the specification and the plan's second revision hunted faults in the fixes (Q1 to Q5). N3, N4, N6 and Q1 to Q3 belong to the bandwidth control, the LMS near a whole FCW and the wire-load study, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - track_sign read 1 at ff although the loop corrected the right way: the correction between the starts was +0.57 ps over eight cycles, but both drifted -1.06 ps, so the early start's own change had the wrong sign. The preset came from a free run with the logic in reset, 1,204 kHz fast of the target.
     - The correction is the late start's change less the early start's, which must be negative, and a start whose own change goes against its decisions is only reported. The common drift is printed, and the difference beside the one the logged codes predict. A second free run lets the logic act from the late start with rho 0 and sets the fine code. The late start's first three cycles, before the gear and the first decision act, and the early start's first are left out of the change.
     - cycles bench at every corner in CI (row track_sign). tests/test_cycles.py: a common drift of -1.06 ps with a correction of 0.57 ps each way does not count, the same drift with the correction inverted counts, both with the drift of either sign; undecided differences, starts whose decisions do not ask a fall and a rise, and garbled decisions fail; side_crossings, predicted_change and held_frequency on synthetic runs. Clean-clone CI run on c7982c1: sign_errors 0 at tt, ss and ff, corrections of +1.50, +1.58 and +1.29 ps over eight cycles, common drifts of +0.06, +0.01 and +0.29 ps (11, 1 and 50 kHz slow), differences of -3.00, -3.16 and -2.58 ps against -3.26, -3.22 and -3.27 ps from the codes. Design runs at tt, ss and ff with a four-cycle window in the second free run (schematic and Verilated RTL, and a first free run to 24 ns, otherwise as on c7982c1): sign_errors 0 at every corner, corrections of +1.57, +1.58 and +1.66 ps over eight cycles, common drifts of +0.10, +0.01 and +0.61 ps (17, 1 and 105 kHz slow), and differences of -3.14, -3.16 and -3.33 ps against -3.26, -3.22 and -3.27 ps from the codes. With the free run in reset alone the DCO had run 183 kHz fast at ff (design run on 9118a79).
   * - N2
     - serious
     - The circuit fault and the model's FCW range were kept out of CI for a budget that they fit, because the cost table was measured beside other simulations.
     - The circuit fault dtc_tap_skip is a [[fault]] of the CI configuration, judged on the spur at tt (row spur_tt, the corner where it moves the spur most; the spur row holds every corner), and the model bench measures every band of FCW 20 to 24 in CI. The model bench keeps its DCO and sampler measurements under a digest of what they simulate, so the faulty copy measures only its DTC again.
     - Clean-clone .ci/run with nothing else running. The run on c7982c1 caught the circuit fault (spur -27.75 and -30.03 dBc at tt and ff, -40.56 dBc at ss, where the loop uses codes below the skipped tap only), and its model bench listed every band of the range, but it took 92.8 minutes and 477.5 CPU-minutes on this machine, over the budget. The run on 77108a2 gave the same figures and caught both faults in 80.0 minutes and 468.7 CPU-minutes, the circuit fault's phase in 11.6 minutes where it took 22. The run on c29e5d8 gave the same figures, caught the tap skip on spur_tt at -27.75 dBc with the DCO and sampler branches read and the DTC measured again (4.8 CPU-minutes), and took 71.2 minutes, inside the budget, and 424.6 CPU-minutes, 4.6 over it after three attempts (pending ci-budget).
   * - N3
     - serious
     - The model gives 4.62, 4.87 and 5.25 MHz at ff at FCW 20, 22 and 24, over 4.5 MHz.
     - The kick's aim scaled with the DTC's LSB, then the correlation trim.
     - Kick aimed at 78 kHz x 4438 / (K FCW) and the trim: row bandwidth_fcw at every corner; the model bench's rows bandwidth_fcw, bandwidth_dco_noise and bandwidth_sampler_noise at every corner; python3 tools/bandwidth_cases.py over the 40 cases on the committed parameter files, 2.23 to 3.98 MHz (commit 6beea57, model), and 2.13 to 3.92 MHz on those of make model-params on e10bf2b (model).
   * - N4
     - serious
     - Near a whole FCW the LMS has not converged after two million cycles, and the spur sweep gives -31.5, -35.1 and -29.3 dBc at FCW 20+1/1024.
     - The LMS keeps its coarse step until its correlation balances over at least 16 wraps of the fraction.
     - The 16-wrap window converged more slowly than the gear it would replace (model), so within 3/1024 of a whole FCW the LMS takes a longer fast mean instead, and the spur is judged after a calibration of 4,000,000 cycles: at most -46.65 dBc at both ends at every corner (report runs), the spur sweep over FCW 20 to 24 and the logic bench's cases 1/1024 from a whole FCW (Loop model, section Fractional spur over the range). A project row on the sweep is pending (spur-range).
   * - N5
     - minor
     - After the slew the error stays 1.6 to 2.0 ps below the decision point through cycles 32 to 64, in the transistors and the model alike.
     - Find whether the first slew's integral take-back leaves it, and print the model's mean over a later window.
     - Model runs from the preset state leave no offset after the take-back, and the 1.6 to 2.0 ps match the sampler's own offset, which the decision point leaves out (Closed loop in ngspice, section Lock window after the slew). The loop bench logs the model's mean from the run's own state, deciding at the free run's decision point: in the clean-clone CI run on 4078155 the model sat at -0.23, -0.09 and -0.29 ps over cycles 32 to 63 and -0.09, -0.11 and -0.03 ps over cycles 96 to 127 at tt, ss and ff, against lock_mean_ps of -2.10, -2.22 and -1.80 ps, so the loop's dynamics leave no tail and the offset lies in where the transistor sampler decides (pending sampler-offset).
   * - N6
     - major
     - The DTC INL is 1.43 ps at ss and 1.08 to 1.94 ps with doubled wire loads, against the 1.0 ps the spur budget assumes.
     - The wire-load study re-trims the fine stage at doubled loads, and the mismatch bench judges the spur with it.
     - Pending (dtc_inl, dtc_inl_wire2, wire-load-study, mismatch).
   * - Q1
     - serious
     - At a whole FCW the LMS learns nothing, so a kick scaled by K cannot tell ff from tt there.
     - K kept and rescaled across FCW writes, and calibration at FCW + 1/8 when no calibrated K is held.
     - K is kept across FCW writes and rescaled by the ratio of the DCO periods, and the calibration at FCW + 1/8 is built behind CTRL bit 5, off at reset, because it lengthens a cold start at a whole FCW to 110,000 to 255,000 cycles: logic bench r13_detour_fcw_22, and the model's cold start at ff, FCW 22, DCO noise 3 dB low (Loop model, section Bandwidth over the cases). Without the detour the kick aims at the nominal K FCW and the trim takes the rest. Pending (bandwidth-trim).
   * - Q2
     - serious
     - A one-period balance window reads a -35 dBc residue as balanced half the time.
     - Balance judged over at least 16 wraps of the fraction.
     - Not taken: with the balance judged over 16 wraps the LMS converged more slowly near a whole FCW (model), and a longer fast mean there converged two to three times faster (Loop model, section Fractional spur over the range).
   * - Q3
     - serious
     - The DTC's LSB rises with its own wire load while the ring's jitter does not, so the scaled kick rises 11 to 16% with doubled loads.
     - The control comes before the wire-load study, and its trim absorbs the shift.
     - Pending (bandwidth-trim, wire-load-study): the trim is in place, and the wire-load study has not run with it.
   * - Q4
     - minor
     - Two starts within one kick of the decision point swap sides every cycle and end where they began, so a correct loop reads as a sign error.
     - Each start stays at least 1 ps on its side over all its cycles, or sign_errors is not printed, and the difference is printed beside the predicted one.
     - cycles bench (side_crossings); tests/test_cycles.py.
   * - Q5
     - minor
     - The specification's 30-minute aim is missed by the clean run, and the 75-minute budget would let it grow.
     - None to the budget. .ci/run prints its wall time against the aim.
     - .ci/run prints its wall time against the aim: 92.8 minutes on c7982c1, 80.0 on 77108a2, 71.2 on c29e5d8 and 52.2 on 4078155 on a faster machine (pending ci-budget).

Findings after closing the corners
----------------------------------

With every corner's loop rows in CI and track_sign met, the landed design was read again with a clean-clone CI run on a quiet machine (S1 to S10), and a reader given only the specification and the plan's third revision hunted faults in the CI budget, the model, power and mismatch benches, the rule on stores and the order of work. S4, S6, S7 and S10 belong to the mismatch and power benches and the output's duty cycle; the power bench and the duty-cycle correction are built, and the mismatch bench is not yet in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The loop and cycles benches shared their presets through build/presets, and the model bench kept its DCO and sampler branches in build/blocks, which the tap-skip fault's copy read, so part of the faulty design's spur came from the design without the fault.
     - Both stores and their code and tests are gone. The loop and cycles benches each measure their own presets, and the model bench measures every branch, in the fault's copy too.
     - benches/loop.py, cycles.py and model.py. In the clean-clone CI run on 4078155 the tap-skip fault's copy measured every block of the model bench (11.5 CPU-minutes of ngspice) and gave -23.6 dBc at tt.
   * - S2
     - serious
     - CI grew by half in one round, and without the stores, with the rows still to come, it would reach 93 to 98 minutes against the 120 at which a run stops.
     - The model bench measures the DCO only at the bands of the FCWs it prints (the searched band at 21+1/256 and the two bands that bracket FCW 20, 22 and 24 with one either side); the sweep of every band is the model_range bench (make model-params), and the spur over 64 or more FCWs is make spur-sweep-all. The logic fault runs on the logic bench, and the tap-skip fault on the model bench at tt, the shortest bench that prints a row of the model, which the specification asks one circuit fault to move. The README says that CI needs the 8-core machine.
     - The clean-clone CI run on 4078155: 3,130 s and 250.6 CPU-minutes, the model bench 10.2, 10.5 and 9.6 CPU-minutes of ngspice (cost table, Closed loop in ngspice, section CI budget). That machine is about twice as fast as the one that ran c29e5d8. Pending (ci-budget).
   * - S3
     - serious
     - The bandwidth row is judged at FCW 21+1/256 only, and the model gave 4.62, 4.87 and 5.25 MHz at ff at FCW 20, 22 and 24.
     - Row bandwidth_fcw on bw_fcw_mhz at FCW 20, 22 and 24 at every corner, with the bandwidth row's limits; the bandwidth control meets it.
     - Model bench at every corner in the clean-clone CI run on 4078155: 3.34, 3.73 and 3.49 MHz at tt, 2.33, 2.41 and 2.44 at ss, 2.69, 2.57 and 2.87 at ff (model on schematic parameters).
   * - S4
     - major
     - Mismatch is judged at tt alone, while a tap is 1.4 times slower at ss.
     - The mismatch bench's seeds at ss and ff as a recorded make target.
     - Pending (mismatch).
   * - S5
     - major
     - The wire-load study, mismatch, power, the flow and the datasheet before the bandwidth control would describe a loop whose kick and logic then change.
     - The control first, held to three recorded attempts, then the rest.
     - The bandwidth control is in the design (attempt 3, Design failures); the wire-load study, mismatch, power, the flow and the datasheet follow it.
   * - S6
     - major
     - A mismatch bench of the DTC and the sampler alone would take the DCO's table from a file CI did not make at that corner.
     - The mismatch bench lists every block and measures the DCO once, without mismatch, at the spur's band.
     - Pending (mismatch).
   * - S7
     - minor
     - A power bench started from reset spends its first 3,000 cycles in band search with the output gated.
     - Start from preset codes for FCW 22 with the output enabled and check that ckout toggles at 5.5 GHz; the logic's power from the flow's report.
     - Power bench log (bench power, tt, commit 6ee27a2, transistors): the codes held at the parameter file's preset for 5.5 GHz with the output on, 440 ckout edges in the 20-cycle window at 5.4977 GHz, total_mw 5.37. Pending (flow): the logic's power from the flow's report.
   * - S8
     - minor
     - The committed parameter files go stale when a block that loads the ring changes.
     - make model-params (bench model_range) measures every band itself and names the commit it measured; it is run again after any change to such a block.
     - Parameter file headers (commit 3e1b492, after the last change to spice/ in 4865243).
   * - S9
     - minor
     - The lock transient plot showed the first loop with its 7.75 ps offset.
     - tools/plot_lock.py draws the settling runs of the three corners from a signoff run and names it.
     - doc/img/lock_transient.png, from the settling runs of the clean-clone CI run on 4078155.
   * - S10
     - major
     - ckout's duty cycle is 55.7, 58.3 and 54.2% at tt, ss and ff, the ring's own passed through the output buffer, so min_pulse's margin at ss is spent by duty-cycle distortion.
     - The first two stages of the output buffer's chain are skewed (3 against 5 fins and 15 against 9), so ckout rises later than it falls by about what ckv's excess takes, and the DCO's load is unchanged. The cycles bench prints duty_pct, the period farthest from 50%, under row duty (47 to 53%).
     - Cycles bench on 100fc3a (schematic and Verilated RTL): duty_pct 50.81, 50.61 and 51.02% and min_pulse_pct 49.18, 49.28 and 48.98% at tt, ss and ff. outbuf_duty bench (DCO, bias and buffer, schematic) at three corners and both wire loads: 50.31 to 50.77% (Output buffer, section Results). Row duty at every corner in CI; doubled wire loads on the outbuf_duty bench only.
