Logic bench
===========

The logic bench closes the loops of the loop logic around the loop model and checks what comes out. The RTL of rtl/ is verilated unchanged inside the model's library, so the logic sees the DCO, DTC, sampler, counter and reference through the same ports as on silicon, and the bench drives it only through the reference, the APB registers and the model's supply and temperature drift. Every case ends in one or more checks, each printed as a PASS or FAIL line with the numbers it was judged on. The runs have the model's noise off, except one R1 run and the R12 runs, which have every noise source of the table on. Every run has a fixed seed, and the bench repeats exactly.

``python3 benches/logic.py`` is the bench ``logic`` of sign-off. It builds the model's library and the bench from the tree it runs in (``make -C tests/logic``, into $SIGNOFF_DIR or build/logic_bench), runs it, then runs the Icarus reset test of the logic (``make -C tests/rtl reset``). It prints two figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - failures
     - failed checks of the logic bench
     - logic_bench, at most 0
   * - reset_unknowns
     - outputs still unknown after reset in Icarus
     - logic_reset, at most 0

A failed build, a crash of either test, a time-out, a missing summary line or a count that disagrees with the listed checks makes the bench exit non-zero with no figure. One group of cases can be run on its own with ``make -C tests/logic run`` followed by ``build/logic_bench/logic_bench GROUP`` from the project root.

Corner tables
-------------

The cases need the band and fine tables of each corner. Until the model bench writes measured ones, tests/cases/logic_tt.params, logic_ss.params and logic_ff.params are hand-written by tests/logic/make_tables.py from the dco and dtc figures of the README, and their header says so. They list all 128 bands from fmin to fmax, with the README's band step between 4.6 and 6.6 GHz and smaller steps outside. The fine bank has 14 bits with its centre at code 8192. The fine LSB is the README's K_fine at 5.5 GHz, scaled with f squared, and its slope changes by 12% for every 4096 codes from the centre (24% at either end), as it did on the 13-bit tables, so that K_fine measured near the lock code differs from the one at the centre. The DTC lists every code at the README's LSB. Supply and temperature sensitivities (3 GHz/V, -1.5 MHz/K) are those of the model's sample input. The results below are therefore the logic's behaviour on plausible tables, and they must be run again on measured ones. tests/cases/logic_tt_measured.params and logic_ss_measured.params are copies of the model bench's parameter files at tt and ss on the 14-bit DCO (model/params/ as committed), with a first line that says so. They list three bands around 5.25 GHz with fine codes to 16383. The measured bank is curved more than the hand-written one: at tt its LSB is about 26 kHz below the centre code and 31 kHz above it.

The model holds one proportional step for the whole table (dco_prop_step_hz), while the DCO's proportional cells scale with the fine LSB where the loop sits. The bench judges alpha K_fine as prop/16 times the table's fine slope at the lock code, which is what the DCO does.

Cases
-----

Cycles count reference periods from the release of reset. FCW 22.2998 is 22+307/1024, a fraction that visits many values of x. A preset start places the DCO so that the first tracked edge meets the reference, by a few short trial runs.

.. list-table::
   :header-rows: 1

   * - Check
     - What the case does
     - Passes when
   * - r1_k_low_20, r1_k_low_10, r1_k_high_10, r1_k_high_20, r1_k_high_10_noise
     - preset start at tt, FCW 22.2998, K 20% and 10% low and high, mu 2^-12, 1 million cycles, and K 10% high again with noise on (seed 1)
     - K_USED within 0.5% of T_V / LSB of the table
   * - r1_fcw_21_1_256_TABLE_k_low_10, _high_10
     - the same at FCW 21+1/256, the design review's case, with K 10% low and high, 2.4 million cycles, on the typical table and on the model bench's measured tables at tt and ss (tests/cases/logic_tt_measured.params and logic_ss_measured.params)
     - K_USED within 0.5% of T_V / LSB of the table
   * - r1_fcw_20_1_1024_tt_k_high_5, r1_fcw_23_1023_1024_tt_k_high_5, r1_fcw_21_1_1024_tt_measured_k_high_5, r1_fcw_20_1023_1024_ss_measured_k_high_5
     - preset start 1/1024 from a whole FCW (20+1/1024 and 23+1023/1024 on the typical table, 21+1/1024 and 20+1023/1024 on the measured tt and ss tables), K 5% high, mu 2^-12, every noise source of the table on (seed 1), for the report's calibration time of 4,000,000 cycles
     - K_USED within 0.5% of T_V / LSB of the table
   * - r2_updates_cancel
     - preset start at tt, FCW 22.0, mu 2^-12. The DCO drifts up 40 MHz over 200,000 cycles and back, so the decisions lean one way and then the other. At an integer FCW x is the same on every edge, and the first half gives it
     - K moves on the way back and overall by exactly mu x times the net count of decisions (within 20 decisions of snapshot lag), no cycle out of lock
   * - r2_k_holds_fcw_22.2998, r2_k_holds_fcw_21.0039, r2_k_holds_fcw_22.0010
     - preset start at tt with K at T_V / LSB, mu 2^-14, 10^6 cycles (the last at 22+1/1024)
     - K within 0.1 code of T_V / LSB at every 100,000 cycles
   * - r3_kick_CORNER_fcw_N
     - cold start with band search at each corner and FCW 20, 22 and 24, 6,000 cycles
     - lock, and alpha K_fine within 4% of 78 kHz x 4438 / (K FCW), with the nominal K FCW of 5,050 because no K is calibrated at a whole FCW
   * - r3_kick_reaim_tt
     - cold start at tt, FCW 22.2998, 30,000 cycles, prop and fine averaged over the last 512 cycles
     - K calibrated, and alpha K_fine within 4% of the aim at the calibrated K's K FCW
   * - r12_trim_k_low_20, _low_10, _high_10, _high_20
     - preset start at tt, FCW 22.2998, K 20% and 10% low and high, mu 2^-12, noise on (seed 1), 1.5 million cycles, once with the bandwidth trim on and once with it frozen (CTRL bit 4)
     - K_USED within 0.5% of T_V / LSB for good from no later a cycle with the trim on than frozen (read every 10,000 cycles), and the trim active with its scale moved in the run with it on
   * - r13_k_rescaled
     - cold start at tt, FCW 22.2998, 30,000 cycles, then FCW written to 21.4883
     - K calibrated before the write, K_USED 200 cycles after it within 0.002 code of K FCW_old / FCW_new, calibrated and locked 6,000 cycles later
   * - r13_detour_fcw_22
     - cold start at tt, FCW 22.0 with CTRL bit 5 set, 400,000 cycles
     - lock at FCW + 1/8 with out_en low all the while there and until the last band change, then the output at FCW 22 with K calibrated and within 0.5% of T_V / LSB there, the detour flag clear
   * - r5_cold_0p9_step_ss, r5_cold_0p9_step_ff
     - cold start with the target 0.9 band step above the centre of the band nearest 5.5 GHz
     - lock within 3,000 cycles on the nearer band, fine code between 1638 and 14745 (10% and 90% of the bank)
   * - r5_fcw_CORNER_A_to_B
     - at ss and ff, locked at FCW 22.0 and 20.0, then FCW written to 22.5 and 24.0
     - lock drops, returns within 3,000 cycles of the write and holds, fine code between 1638 and 14745, STATUS in TRACK
   * - l1_half_step_tt, _ss, _ff
     - preset start on the centre of the band nearest 5.5 GHz with the target half a band step above, so the loop loses lock and acquires frequency from there
     - lock, and the DCO phase, once it has fallen behind, comes back to where frequency acquisition hands over to phase acquisition without passing it by more than one DCO cycle. The hand-over is found by reading STATUS, to within about 20 cycles
   * - r9_dco_enable
     - cold start at tt, dco_en written 0 for 50 cycles, then 1
     - DCO stopped, out_en and locked low, then lock again from the band search and STATUS in TRACK
   * - r9_lor_seen, r9_clean_relock, r9_sticky_lor
     - locked at tt, FLAGS cleared, FREF stopped for 1 us with STATUS and FLAGS read in the middle
     - lor set and locked clear during the stop, lock again on the same band with STATUS in TRACK, the sticky lor flag still set after the relock
   * - c2_output_gated
     - locked at tt, FREF stopped for 100 ns and returning
     - out_en low within 4 cycles of the last edge, and high again only after the loop reports lock
   * - c3_drift_SETUP_slower, c3_drift_SETUP_faster
     - supply and temperature ramped together while locked (10 mV and 20 K a unit, both moving the DCO the same way), at a quarter of the fastest slew of the bang-bang integral, until the loop lets go or 4 units are reached, with the sensitivities the model bench measured on the 14-bit DCO (tt 7.28 GHz/V and -4.49 MHz/K, 163 MHz a unit; ss 7.06 GHz/V and -3.07 MHz/K, 132 MHz a unit). Each corner runs a cold start at FCW 22.0 on its hand-written table (tt, ss) and a preset start on the measured table (tt_measured_table, ss_measured_table)
     - lock and band held, with no band search, and the fine code inside the table, for at least one unit. The largest drift held each way is printed in the log
   * - r11_no_lor_ff_fcw_N, r11_no_lor_ff_search_top
     - the cold starts at ff, and a search with the largest FCW word (31.999, 8.0 GHz)
     - no loss of reference at any time, and the last search reaches above 9 GHz
   * - cal_dtc_too_short_gated, _status, _tracking, _error_bound
     - preset start at tt with a DTC of 0.2 ps an LSB (102 ps in all, against a 179 ps DCO period), K started at 500, mu 2^-12, 400,000 cycles, K_USED read every 256 cycles
     - out_en low for good no later than 2,304 cycles (two windows of 1,024 decisions and the read interval) after K first reads 511.999, and out_en and locked low on every one of the last 100,000 cycles. STATUS with the calibration fault (0x100) set, locked clear and state TRACK, FLAGS with LMS saturated (0x04) and calibration fault (0x40) set and neither fine clamp nor watchdog. K above 511.99, no loss of reference, the band held, the DTC code at 0 or 511 for at most 8 cycles in a row and the fine code never at a rail, the DCO within 10^-4 of the target. The largest \|e\| over the last 100,000 cycles below half of the part of the period the DTC cannot reach plus 5 ps (43.6 ps)
   * - cal_preset_output_open
     - preset start at tt with K at T_V / LSB, 20,000 cycles
     - out_en from cycle 20 at the latest, then out_en and locked high on every cycle, FLAGS without the calibration fault or the watchdog
   * - m5_table_step_DIRECTION_PERCENT
     - preset start at tt, FCW 22.2998, locked for 3,000 cycles, then every frequency of the DCO table scaled by 1.08, 0.92, 1.10, 0.90, 1.20 and 0.80 at once
     - lock drops and out_en follows within 4 cycles, lock returns within 3,191 cycles of the step (the 3,000 of an FCW write and the 191 the clamp window can take) and holds, out_en only after it, fine code between 1638 and 14745, STATUS in TRACK, the fine clamp flag set, \|e\| below 5 ps over the last 300 cycles

Note that the band search tries band 64 first and only goes higher when band 64 is below the target. Even the largest FCW word takes it no higher than band 96 of the ff table (9.6 GHz), so no search visits the top bands near 11.6 GHz. The verilated logic is two-state, so unknowns are left to the Icarus reset test.

Results
-------

The figures below come from ``SESDTC_JOBS=1 signoff sim signoff/sesdtc.toml logic --corner tt_0p70v_25c`` on the tree with the saturating e_I, the clamp window, the watchdog, the calibration fault and the acquisition gear's clipped factor of 3 and eightfold slew (commit a0dad54), that is the logic bench with the Verilated RTL inside the model, noise off but in one R1 run. The run took 177 s of CPU, including the two verilations and the build. The same bench on commit 3e740fa, before the gear's change, gave the same figures except the measured tables' R1 ends (-0.024% at tt and -0.100% at ss). Of its 60 checks 59 passed and one is a listed miss, so it gave failures = 0, and reset_unknowns = 0.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - R1, K from 20% and 10% low and high
     - 249.127 to 249.131 codes against 249.130 (-0.001% to +0.000%) without noise, settled within 800,000 cycles, and 249.120 (-0.004%) with noise
   * - R1 at FCW 21+1/256
     - typical table -0.063% and -0.048%, measured tt table -0.040% and -0.037%, measured ss table -0.101% and -0.101%, every run in TRACK at the end
   * - R2, updates of both signs
     - 31,479 net late decisions moved K by -3.8418 codes (x = 0.5000), and 31,471 net early ones moved it back by +3.8408 against +3.8417 counted
   * - R2, K held over 10^6 cycles
     - at most 0.0023 codes away at FCW 22.2998 and 0.051 at FCW 21+1/256, where K still creeps down (see below)
   * - R3 and L5, alpha K_fine
     - within 2.1% of target at every corner and FCW (largest at tt and FCW 22, -2.06%)
   * - R5, cold start 0.9 step off
     - nearer band, lock from cycle 2,640 (ss and ff)
   * - R5, FCW writes
     - relock 2,640 (ss, 22.0 to 22.5), 2,640 (ff, 22.0 to 22.5), 2,704 (ss, 20.0 to 24.0) and 2,640 cycles (ff, 20.0 to 24.0)
   * - L1, half a band step off
     - the phase fell 2.27, 3.60 and 1.74 DCO cycles at tt, ss and ff and came back with at most 0.01 cycles of overshoot. Frequency acquisition handed over by cycles 135, 152 and 200
   * - R9 and C2
     - output gated 2 cycles after the last edge, relock 326 cycles after a 1 us or 100 ns stop, output back 3 cycles later
   * - C3
     - every drift case holds more than one unit, and each ends in a band search when the fine code reaches the end of the bank (table below)
   * - Calibration that cannot succeed
     - K first read 511.999 on cycle 197,462 and out_en closed for good 1,199 cycles later. STATUS 0x145, FLAGS 0x44, no loss of reference, DTC code at 0 or 511 for at most 1 cycle in a row, fine code never at a rail, DCO 1.1 kHz from target. The timing error spans -46.2 to +42.1 ps (mean -0.22 ps) against a bound of 43.6 ps (listed miss)
   * - Preset start, output
     - out_en from cycle 5 and held with lock for 20,000 cycles, FLAGS 0x00
   * - M5, table steps
     - lock dropped 1 cycle after every step and out_en 2 or 3 cycles after that. Relock 2,776 (8% up), 2,776 (8% down), 2,840 (10% up), 2,776 (10% down), 2,710 (20% up) and 2,902 cycles (20% down), each through a fine clamp (FLAGS 0x0a) and a new band search
   * - R11
     - no loss of reference, searches up to 9.59 GHz (ckv8 at 1.20 GHz)

The cases near a whole FCW were added with the longer fast mean of the LMS there (commit d6e9f62, Loop model, section Fractional spur over the range). ``python3 benches/logic.py`` on that commit (113 s of CPU with the builds) gave 65 checks, 64 passed and the listed miss, so failures = 0 and reset_unknowns = 0. Every check that the bench had before gave the same figures as the same bench on the logic of commit 229d690, before the change. The new ones:

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - R1 1/1024 from a whole FCW, 4,000,000 cycles, noise on
     - +0.300% at 20+1/1024 and +0.102% at 23+1023/1024 on the typical table, -0.020% at 21+1/1024 on the measured tt table and -0.118% at 20+1023/1024 on the measured ss table, every run in TRACK at the end
   * - R2, K held at 22+1/1024
     - 0.087 code low after 10^6 cycles, falling about 0.009 code every 100,000 cycles

At 20+1/1024 on the typical table K was still 0.60% high after 3,000,000 cycles, which is why the calibration time is four million cycles. The hold at 22+1/1024 creeps down as the one at 21+1/256 does, and the logic of commit 229d690, with its 16-edge fast mean, gave 0.078 code there. With that logic the same four cases, noise off, ended 1.98%, 1.25% and 1.40% high and 0.18% high after 3,000,000 cycles, and the 64-edge fast mean took them to +0.06%, +0.58%, +0.06% and -0.26% in the same time (noise off).

Every case that the bench had before gives the same figures as a run of it on the logic of commit 1913b73, before these changes, except that c3_drift_tt_faster held one more ramp step (294.0 against 293.9 MHz, 1.81 units in both). The new bench run on that older logic fails five of the six table steps. The loop stays in FREQ_ACQ on the old band with the fine code at 0 or near 16383 and FLAGS 0x02 (lost lock, no fine clamp), and only the 8% step down relocks, in 2,794 cycles.

The largest drift each table holds, in units of 10 mV and 20 K together, is the figure for the datasheet. The hand-written tables lock near the centre code and have a bank of 41.3 kHz at 5.5 GHz, wider than the measured one, so the measured tables are the ones that count.

.. list-table::
   :header-rows: 1

   * - Table
     - Lock code
     - Toward a slower DCO
     - Toward a faster DCO
     - Both ways
   * - tt, hand-written
     - 8090
     - 2.36 units
     - 1.81 units
     - 18.1 mV and 36.1 K
   * - tt, measured
     - 7396
     - 1.69 units
     - 1.17 units
     - 11.7 mV and 23.3 K
   * - ss, hand-written
     - 8704
     - 2.83 units
     - 2.52 units
     - 25.2 mV and 50.5 K
   * - ss, measured
     - 9153
     - 1.68 units
     - 1.80 units
     - 16.8 mV and 33.5 K

On the measured tt table the loop locks below the centre code, where the curved bank has its smaller LSB (about 26 kHz), so the room toward a faster DCO, which the loop meets by lowering the fine code, is the smaller. It is 190 MHz, 3.6% of 5.25 GHz. On the 13-bit tables the loop held 0.94 units at tt on the hand-written table and 0.75 to 1.12 units on the measured ones.

The relocks after an FCW write from 20.0 to 24.0 failed before, at 3,350 (ss) and 3,088 cycles (ff) against 3,000. Band search and the K_fine measurement take about 2,320 cycles of every relock. In the ss case frequency acquisition hands over with the fine code 9 LSB (370 kHz) short of the lock code, and with the tracking gain the bang-bang integral took 960 cycles to take that up. The acquisition gear multiplies rho by 4 or 9 until the decisions reverse, and that relock now takes 2,640 cycles, as long as the others.

The LMS at FCW 21+1/256 on the measured ss table failed before from 10% low. With K 10% low the phase monitor never found four balanced quarters in a row, because the timing error left by the wrong K ramps slowly across each 256-cycle window. The loop stayed in PHASE_ACQ, where the LMS was off, so K was never corrected. The LMS now runs in PHASE_ACQ after the phase search, K converges, the monitor declares lock and the loop reaches TRACK. From both sides K now ends 0.04% below the least-squares T_V / LSB of the measured ss table of the 14-bit DCO (0.32% above it on the 13-bit table). The measured DTC table has INL, and the LMS settles where the decisions balance, which need not be the least-squares slope.

The hold of an exact K at FCW 21+1/256 failed with the LMS on x itself once the preset start no longer dropped lock. K walked down by 0.013 code every 100,000 cycles and ended 0.134 code low (limit 0.1). A model run of the same case that records every decision shows where the walk comes from. The drift per cycle, -1.34e-7 code, equals -mu times the mean of b x over the run (2.19e-3), and the mean of b is -6e-6, so the part mu E[b] E[x] (E[x] = 1/512 at this FCW) is 7e-13 code a cycle and the mean of x plays no part. The walk is the covariance of b and x. Binned over the 256 edges of the fraction pattern, b runs in bursts of late decisions after each step of the DTC code's rounding (about 8.5 per pattern, each a jump of 0.7 ps that the loop takes 8 edges to pull back) and leans early in between, and the bursts fall unevenly along the ramp of x. Rounding the code with a uniform dither instead of half up (a trial in a copy of the tracker) left the walk as it was (-0.158 code), with a pattern of period 32 edges, the integral path's 256/rho, in its place. Both are the loop's own response to a slow x, which the loop follows, so the LMS now correlates b with the fast part of x only (the section on the LMS in the loop logic notes).

The model run also measured how K would be pulled back with the LMS off and K held off its exact value: the mean of b x is -3.5e-3 at 1 code low, about 2e-3 from 0.5 code low to exact, and 6.0e-3 and 1.07e-2 at 0.5 and 1 code high, so with x itself K settles about 0.7 code low. Taken over the same recorded decisions, the fast part with alpha = 2^-3 gives -4.2e-3 at 0.25 code low, -1.2e-3 at exact and +1.39e-2 at 0.25 code high, so K settles within 0.05 code and is held about six times as firmly. With alpha = 2^-4 (the design) it gives -1.2e-3, +1.7e-3 and +1.2e-2, so K would settle about 0.15 code low, past the 0.1 of the check, but at mu 2^-14 it creeps there slowly (0.057 code low after 3 million cycles in a model run). A mean over 2^10 edges gives the same figures as x itself.

The fraction of T_V / LSB still moves the result, because it sets where the rounding steps fall against the wrap of the fraction. In model runs of 10^6 cycles from an exact K with the DTC LSB scaled so that T_V / LSB runs from 263.55 to 266.3 in twelve steps, K moved between -0.02 and -0.27 code without noise (x itself: -0.04 to -0.36), and between -0.05 and -0.14 code with every noise source on, which is no better than x itself (-0.07 to -0.12). The runs that move most have T_V / LSB within 0.2 code of a whole number. With the dithered code rounding and the fast part (alpha = 2^-3) together, the same runs moved +0.01 to -0.12 code without noise and -0.007 to -0.023 code with noise, so the rest of the walk is the rounding of the code, which the LMS cannot reach.

Bandwidth control
~~~~~~~~~~~~~~~~~

``python3 benches/logic.py`` on commit 4ad6f24, which adds the bandwidth trim, the K kept across FCW writes, the aim from K FCW and the detour, gave 67 checks with 0 failed and the same listed miss, failures = 0, reset_unknowns = 0 and 92 s of CPU. The perturbation of the trim also runs in the noise-free cases, where its estimate is out of range and its scale stays at one. It moves the LMS's end points a little: R1 ends at -0.013% to -0.014% without noise (-0.001% with noise), and the R2 holds stay within 0.034 code at FCW 22.2998 and 0.016 code at 21+1/256. Before the trim left its scale alone for an estimate out of range, the noise-free loop drove the scale to its floor of 1/4 and the hold at 21+1/256 failed at 0.129 code. R3 gives 67.0 to 69.5 kHz against 68.55 kHz, and the re-aim 61.03 kHz against 62.31 kHz (-2.1%) at the calibrated K FCW of 5,555 on the hand-written tt table. In R12 K reached 0.5% at the same cycle with the trim on as frozen (610,000 cycles from 10% off, 1,070,000 and 1,080,000 from 20%), because the trim starts only once the residual has settled, and its scale ended at 1.12 to 1.34. In R13 K moved from 249.1240 to 258.5322 against 258.5324 expected, and the detour locked at 22.125 from cycle 2,643 and opened the output at FCW 22 on cycle 112,807, 2,001 cycles after the last band change of its second search, with K 0.16% above T_V / LSB. A first version of the check looked only for out_en at the detour frequency and missed a one-cycle out_en at the step, when the detour flag had cleared and the new search had not yet left TRACK; the output enable now also waits for that step to pass, and the check asks for no out_en before the last band change.

Listed misses
-------------

A check may be printed as ``miss: NAME (reason)`` and left out of failures only when its failure is a recorded design limitation named here.

cal_dtc_too_short_error_bound. When the DTC cannot reach 77.2 ps of the 179 ps period, the timing error can at best span that much, centred on the decision point, so we bound \|e\| by half of it and 5 ps. The loop spans 88.3 ps instead (-46.2 to +42.1 ps), because its decisions follow the sign of x almost every time, and the bang-bang path then moves the DCO phase with the fraction pattern, on top of the uncovered span. The output is gated all that time, so nothing downstream sees it, but the DCO is not held as close as the DTC would allow.

Fault
-----

tests/faults/logic_lms_sign.patch flips the sign of the LMS update in rtl/dtc_lms.sv (K += mu b z), the slip of finding R1 of the design review. Applied to a copy of the project, it makes the bench fail every R1 case, both R2 holding cases and three of the calibration checks, because K never reaches its top and the output stays open. One run of ``SESDTC_JOBS=1 signoff sim signoff/sesdtc.toml logic --corner tt_0p70v_25c`` in a patched copy of the tree at commit 3e740fa gave failures = 16 (141 s of CPU), against 0 on the same tree without the patch. The R2 case of exact updates still passes, because it takes the step of one decision from the run itself.
