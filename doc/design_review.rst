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
     - Logic unit test dtc_lms (K preset 10% high and low converges). Pending: the logic bench around the model (10% and 20% both ways), cycles.sign_errors on transistors.
   * - R2
     - serious
     - With K held in 9.10 fixed point, one update (mu x, at most 2^-13) is below one LSB. Rounded, K never moves. Truncated, it drifts down one code every 2,000 cycles whatever the error.
     - K is held in 9.26 and the DTC multiplier takes K rounded to 9.10.
     - Logic unit test dtc_lms (equal updates of both signs cancel, K at its exact value stays within 0.1 code over 10^6 cycles).
   * - R3
     - serious
     - The bandwidth is proportional to alpha K_fine T_V / sigma_e, which leaves alpha K_fine a window of about 6%. Alpha in whole fine LSBs gives 1.98 MHz or 5.3 MHz at the ends of the sigma_e range.
     - A proportional bank of 24 identical cells sets alpha in quarter LSBs. The band search measures K_fine and sets alpha for alpha K_fine = 130 kHz x FCW/22.
     - The closed-loop bench sets alpha from the K_fine it measures. Pending: model bw_mhz at every corner, the band search in the logic.
   * - R4
     - serious
     - Six band bits need a 1.9% step, which grows to 2.55% at the slow corner against a 2.5% fine span. Adjacent bands no longer overlap.
     - Seven band bits with a step of at most 1.3% at typical, and a fine span of at least 2.5% at the slow corner.
     - dco bench: fmin_ghz, fmax_ghz, overlap_pct at every corner. Pending: the crossing of passives against transistors.
   * - R5
     - serious
     - At the slow corner and FCW 24.0 the search keeps the band above the target, whose fine range misses it. FREQ_ACQ never ends. An FCW write while locked hangs the same way.
     - The search takes the nearer of the two bracketing bands, and the sequencer returns to BAND after an FCW write or a fine code at its clamp for 64 cycles.
     - Pending: band search and sequencer, with the logic bench cases at ss and ff.
   * - R6
     - major
     - The counter's staggered samples change 20 to 95 ps after ckr while the logic captures on the same edge, so reads mix two cycles and lock is never declared.
     - The counter re-registers all six bits once, after the stagger, and the logic captures cnt and q on the falling edge of ckr.
     - counter bench count_errors and stagger_ps, the closed loop on transistors. Pending: cycles.count_errors, flow input delays.
   * - R7
     - serious
     - A bang-bang loop slews about 0.09 ps a cycle, so a 20 ps start, a 32-cycle window and a 20 ps step need about 500 cycles, and the transistor run would take 28 to 100 minutes a corner.
     - A shorter run plan, timing of the first 20 ns before the long run, and the two-run scheme where the projection exceeds 30 minutes.
     - The closed-loop bench prints the cycles to settle after the start and after the step. The CPU figures are in the datasheet.
   * - R8
     - major
     - A fine LSB of 7 ppm is 13 aF on the ring, far below one fin's gate and the wire load on a switched net. Bits built apart make the 2047 to 2048 carry about 50 LSB.
     - Fine and proportional loads hang on one sub-node per stage behind a series capacitor, and each bit is one device whose size is its weight.
     - dco bench DNL at codes 64, 1024 and 2048. Pending: the same with wire loads doubled.
   * - R9
     - major
     - With the registers on ckr, writing the DCO enable to 0 stops ckr, so the write back to 1 is never seen. When FREF stops, status still says locked, and the count across the outage leaves a false offset.
     - Registers on the APB clock with synchronisers, loss of reference as a port and a sticky bit, and R_R re-aligned to R_V on leaving HOLD.
     - Pending: registers, sequencer and the logic bench cases.
   * - R10
     - major
     - The spur budget used a flat in-band transfer. The closed loop peaks 1.2 to 1.6 dB at 977 kHz, so 2.0 ps of INL with mismatch gives -34.4 dBc.
     - The budget includes the peaking: INL at most 1.0 ps nominal and 1.7 ps with mismatch, tap devices split into parallel instances.
     - dtc bench INL. Pending: model spur with injected INL, mismatch bench. The taps are not split yet (see the DTC notes).
   * - R11
     - major
     - In band search at the fast corner the top band runs near 12 GHz, so a 5-cycle ckv8 timeout flags loss of reference in the middle of acquisition.
     - A timeout of 8 ckv8 cycles before frequency lock and 5 after, the toggle taken from FREF, the flow timing ckv8 at 0.65 ns.
     - Pending: loss-of-reference detector, logic bench, cycles.lor_cycles.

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
     - Fixed in the DCO and the closed-loop bench (dco bench prop_step_khz). The model is pending.
   * - C2
     - After the reference stops and returns, the sequencer is still in TRACK because ckr stopped too. The detector drops its flag within a few ns of the first edges, before the sequencer has seen it, so the serializer gets an unlocked clock until the sequencer reaches HOLD.
     - The loss is latched in the ckv8 domain and keeps the output gated until the sequencer has acknowledged HOLD and withdrawn its output request.
     - Not built yet (loss-of-reference detector and sequencer), listed as pending.
   * - C3
     - With a 2.5% fine span the nearer band can leave only about 0.4% of span on one side, so a few mV of supply drift or a change of temperature after lock drives the fine code to its clamp and the sequencer back to BAND.
     - Widen the fine bank for half a band step plus the drift after lock, and add a case that drifts supply and temperature while locked.
     - Still open, listed as pending. The fine span as built is 3.07% at typical and 3.25% at the slow corner (dco bench), above the 2.5% floor but not sized for drift.
   * - C4
     - The transistor lock rows started 5 ps from lock against a 10 ps limit, so a loop whose decisions never reach the DCO would still pass.
     - The closed-loop run starts 15 ps from lock, above the limit, and the bench checks that the error at the first cycle the loop acts on is within 3 ps of that.
     - Fixed in the closed-loop bench.
