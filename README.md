# sesdtc

sesdtc is a fractional-N clock IP that gives a SerDes transmitter its 5.0 to 6.0 GHz serializer clock from a 250 MHz reference, on the ASAP7 predictive kit at 0.7 V from -40 to 125 °C. It is a counter-based all-digital PLL with phase prediction. A TSPC counter tracks the integer DCO phase, a digital-to-time converter (DTC) delays the reference by the predicted fraction of a DCO period, and a single-bit sense-amplifier sampler tells the loop whether the DCO edge came early or late. A bang-bang proportional-integral filter steers a three-stage ring DCO, and a sign-LMS loop calibrates the DTC gain against the sign of the residual error. The analog blocks are hand-written SPICE for ngspice, and the loop logic is synthesisable SystemVerilog with its own band search, start-up sequencer, loss-of-reference detector, phase-error monitor and APB registers. The closed loop runs in ngspice with the Verilated logic, and an event-driven C++ model around the same Verilated logic gives the fractional spur, the jitter and the bandwidth from block parameters measured at each corner.

## Block diagram

```
             +------------------------------ loop logic (rtl/, sesdtc_logic) ------------------------------+
             |  phase_tracker: R_R += FCW, e_I = floor(R_R) - cnt, code = K (1 - frac R_R)                  |
             |  loop_filter:   pb = !q, fine += -rho b (+ P-I on e_I in acquisition)   dtc_lms: K -= mu b x  |
             |  band_search, sequencer, lor_detector (ckv8), phase_monitor, regs (APB on pclk)              |
             +-----+-----------------------------+---------------------------+---------------+---------+--+
                   | code[8:0]                   | fine[13:0] prop[6:0] pb   | band[6:0]     ^ q, cnt  | out_en
                   v                             v                           v               | ckr,ckv8|
  FREF ----> [ dtc ] --- fref_d ---> [ sampler ] <---- ckv/ckvb ---- [ dco ] <--- vbp --- [ cgm_bias ]  |
                                        |  q, ckr                       |                              v
                                        v                               +----> [ counter ] ---> cnt[5:0], ckv8
                                                                        +----> [ outbuf ] ----> ckout (30 fF)
```

## Results

Every figure names the run that made it and its level: schematic (transistor netlists with junction areas and estimated wire loads, nothing is extracted), Verilated RTL, or model (the event-driven loop model on block parameters measured from the schematic). Figures not listed are not measured yet and stand in `signoff/pending`, with every row that is still missed. The three values are at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c.

Block, model and loop figures come from the clean-clone run of .ci/run on commit e660b2a, with nothing else running on the machine, whose `signoff run` ran each bench that a row uses at its corners (build/signoff/sesdtc/report.json is the reference), each with the maximum step it names. That commit has the DCO with its oxide bias, its three-stage fine-bit drivers and its 1 kOhm vmid divider. The fine LSB, span, room, prop kick, skew and DCO power come from design runs of the dco_char bench before the fine-bit drivers (DCO notes, sections Oxide voltages and Results); `make dco-char` gives the band nearest 5.5 GHz. The logic figures come from the logic bench in the e660b2a run. CPU times are those the benches printed in that run, with up to eight benches sharing the 8 cores.

| Figure | Limit | tt / ss / ff | Bench | Level |
|---|---|---|---|---|
| Lowest DCO frequency (fmin_ghz) | at most 5.0 GHz | 3.23 / 2.10 / 4.84 GHz | dco, 3.6 ps step, CI run on e660b2a | schematic |
| Highest DCO frequency (fmax_ghz) | at least 6.0 GHz | 8.48 / 6.40 / 10.75 GHz | dco, same run | schematic |
| Smallest band overlap (overlap_pct) | at least 10% | 92.4 / 86.5 / 93.9% | dco, same run | schematic |
| Largest band step (band_step_pct) | at most 1.3% at tt | 1.01 / 1.31 / 0.98% | dco, same run | schematic |
| Largest gate oxide voltage over the supply (oxide_ratio, row dco_oxide) | at most 1.1 | 1.057 / 1.047 / 1.073 | dco, same run | schematic |
| Fine LSB near 5.5 GHz (kfine_khz) |  | 38.1 / 39.2 / 37.6 kHz | dco_char, design runs on f7dd11c (tt) and efb3e2e (ss, ff), before the fine-bit drivers of e10bf2b | schematic |
| Fine span, 14 bits (span_pct) | half a band step plus drift each side | 11.44 / 12.10 / 10.86% | dco_char, same commits | schematic |
| Room left after half a band step and 10 mV plus 20 K (fine_room_pct) | at least 0 | 2.00 / 2.80 / 1.32% | dco_char, same commits | schematic |
| Kick of one prop unit, slope over four prop codes (prop_step_khz) |  | 2.342 / 2.383 / 2.367 kHz | dco_char, same commits | schematic |
| Prop unit against a sixteenth of K_fine (prop_ratio) | 1 within 4% | 0.983 / 0.972 / 1.007 | dco_char, same commits | schematic |
| ckvb against ckv at the sampler (skew_ps) | under 1 ps | 0.33 / 0.16 / 0.41 ps | dco_char, same commits | schematic |
| DCO and bias power at 5.5 GHz | (30 mW for the IP) | 4.93 / 3.24 / 7.44 mW | dco_char, same commits; the 1 kOhm vmid divider of e10bf2b adds about 0.37 mW at tt (its current from 0.7 V, not a run) | schematic |
| CPU time of the dco bench (ngspice, probes, band table and oxide run) |  | 12.0 / 13.3 / 11.4 minutes | dco, CI run on e660b2a |  |
| DTC range, codes 0 and 511 simulated (range_ps) | at least 240 ps | 399.4 / 561.0 / 291.3 ps | dtc, 2 ps step | schematic |
| DTC range, wire loads doubled | at least 240 ps | 494.8 / 702.7 / 354.9 ps | dtc at wire_cap 3e-16 | schematic |
| DTC LSB (lsb_ps) | 0.5 to 0.8 ps | 0.782 / 1.098 / 0.569 ps | dtc | schematic |
| DTC INL over the codes the loop uses (inl_pp_ps) | at most 1.0 ps | 0.82 / 1.43 / 0.62 ps | dtc | schematic |
| DTC INL, wire loads doubled | at most 1.0 ps | 1.42 / 1.94 / 1.08 ps | dtc at wire_cap 3e-16 | schematic |
| DTC table against codes on every tap (split_error_ps) | at most 0.1 ps | 0.110 / 0.028 / 0.185 ps | dtc | schematic |
| DTC split error, wire loads doubled | at most 0.1 ps | 0.095 / 0.022 / 0.165 ps | dtc at wire_cap 3e-16 | schematic |
| DTC fine span against a tap (fine_span_ratio) | 1 within 2% | 1.017 / 1.028 / 1.036 | dtc | schematic |
| Extra fref_d edges (glitches) | 0 | 0 / 0 / 0 | dtc | schematic |
| CPU time of the dtc bench, single and doubled wire loads |  | 3.3 and 4.0 / 4.2 and 5.1 / 2.7 and 3.7 minutes | dtc, CI run on e660b2a |  |
| Sampler decision point against the pin crossing (offset_ps, rows sampler_offset and sampler_offset_wire2) | -2 to 2 ps | -2.10 / -2.70 / -1.14 ps, with doubled wire loads -2.80 / -3.97 / -1.65 ps | sampler, design runs on d8ee29b | schematic |
| Sampler decision 2 ps either side of its flip after both presets (q_ok, rows sampler_decision and sampler_decision_wire2) | 1 | 1 / 1 / 1 at both loads | sampler, same runs | schematic |
| CPU time of the sampler bench, single and doubled wire loads |  | 7.5 and 6.0 / 7.2 and 6.5 / 5.0 and 4.6 minutes | sampler, same runs, one at a time on a shared machine |  |
| Outputs unknown after reset (reset_unknowns) | 0 | 0 | logic (Icarus) | RTL |
| Failed checks of the logic bench (failures) | 0 | 0 of 60, one of them a listed miss | logic | Verilated RTL in the model |
| Logic bench with the LMS sign fault planted | more than 0 | caught | faults | Verilated RTL in the model |
| Spur with a DTC tap stage fed from the wrong node planted, judged at tt (row spur_tt) | over -35 dBc | -23.03 dBc at tt, caught (-40.56 and -30.03 dBc at ss and ff in the run on c7982c1) | faults (model bench, DTC measured again) | model on schematic parameters |
| Sampler decision with the input pair's gates swapped planted (judged at tt, row sampler_decision_tt) | below 1 | 0 / 0 / 0, caught | sampler in a patched copy, design runs on d8ee29b (6.1 / 7.3 / 5.3 CPU-minutes) | schematic |

The DTC has 477 transistors, every one with whole fins. Its bench simulates one code on every tap, codes 0 and 511 among them, and builds every code's delay from the coarse part of its tap and the fine path of its fine code, each fine code measured on two taps. Every simulated code is checked against the table rebuilt from the other cycles, and split_error_ps, the largest miss, is held to 0.1 ps at every corner and wire load; it misses at tt and ff at the bench's 2 ps step (0.048 ps at ff at 1 ps). With that table the INL meets 1.0 ps at tt and ff and misses at ss. The fine bank's capacitors sit on sub-nodes biased at 0.43 vdd and 0.15 vdd and the open band plates at vdd/2, so no gate oxide sees more than 1.075 times the supply (row dco_oxide). The fine bank has 14 bits, so a locked loop holds 10 mV and 20 K of drift beside half a band step at every corner (fine_room_pct), and the logic bench holds 1.17 to 1.80 units of that drift on the measured tables. The proportional kick is the slope of the pb swing over four prop codes with the simulator's grid-phase terms fitted, because single windows scatter by tens of kHz on the kit's rigid time grid; the one-window figure it replaces read up to 32% high. The DNL at the large carries is a make target now (`make dco-dnl`). Known misses of these blocks are in the design failures notes and on the pending list.

The logic keeps its integer error from wrapping (it saturates), judges the fine clamp over a window of 128 edges, sends a frequency acquisition that has not handed over within 4,096 reference cycles back to band search with a sticky flag, and withholds lock and the output while the DTC gain sits at a rail for half of a 1,024-decision window. In the logic bench, steps of the whole DCO table by 8, 10 and 20% either way while locked relock within 2,710 to 2,902 cycles (limit 3,191), and the case where calibration cannot succeed closes the output 1,199 cycles after K reaches its top. Its bound on the timing error there (43.6 ps against a span of -46.2 to 42.1 ps) is a listed miss (notes Logic bench).

The loop model runs the Verilated logic against block parameters that the model bench measures at each corner (DCO and sampler at a 3.6 ps step, DTC at 2 ps). Jitter is an estimate from simulated device noise (BSIM-CMG's default noise parameters, because the kit's cards carry none) and simulated sensitivities. The figures below are from the same clean-clone CI run. The parameter files committed in model/params/ come from design runs of the same bench (`signoff sim signoff/sesdtc.toml model --corner C`).

| Figure | Limit | tt / ss / ff | Bench | Level |
|---|---|---|---|---|
| Fractional spur at FCW 21+1/256 after the LMS (spur_dbc) | at most -35 dBc (-40 stretch) | -55.5 / -56.4 / -58.2 dBc | model | model on schematic parameters |
| Integrated jitter, 100 kHz to 50 MHz, estimate (jitter_ps) | at most 5 ps | 0.63 / 0.81 / 0.56 ps | model | model on schematic parameters |
| Loop bandwidth, sampler gain sqrt(2/pi)/sigma_e (bw_mhz) | 2.0 to 4.5 MHz | 3.27 / 2.88 / 2.68 MHz | model | model on schematic parameters |
| Loop bandwidth at FCW 20, 22 and 24 (bw_fcw_mhz, project row bandwidth_fcw) | 2.0 to 4.5 MHz | 3.24, 3.62, 3.76 / 2.78, 2.80, 3.12 / 2.29, 2.43, 2.90 MHz | model | model on schematic parameters |
| Jitter at FCW 20, 22 and 24, estimate (jitter_ps) | at most 5 ps | 0.65, 0.60, 0.56 / 0.87, 0.81, 0.71 / 0.64, 0.58, 0.48 ps | model | model on schematic parameters |
| Bandwidth at the four FCWs with the DCO noise 3 dB above and below its estimate (bw_dco_noise_mhz, project row bandwidth_dco_noise) | 2.0 to 4.5 MHz | 2.96 to 4.02 / 2.46 to 3.23 / 2.13 to 2.61 MHz | model | model on schematic parameters |
| Bandwidth with 0, 0.2 and 0.4 ps of white sampler noise, ss at 21+1/256, ff at FCW 22 (bw_sampler_noise_mhz, project row bandwidth_sampler_noise) | 2.0 to 4.5 MHz | not run / 2.88, 2.99, 2.93 / 2.43, 2.57, 3.08 MHz | model | model on schematic parameters |
| Spur at FCW 20+1/1024 and 23+1023/1024 after four million cycles of calibration (spur_fcw_dbc, project row spur_fcw) | at most -35 dBc (-40 stretch) | -54.7, -53.1 / -48.1, -46.3 / -56.1, -54.0 dBc | model | model on schematic parameters |
| CPU time of the bench's ngspice runs (the bands of the FCWs it prints) |  | 11.8 / 11.6 / 11.7 minutes | model |  |

The model bench measures the DCO fully at the band of FCW 21+1/256 and, for FCW 20, 22 and 24, only the two bands that bracket each target and one band either side, so the model picks the band it would pick from a sweep of every band. The committed parameter files come from that sweep (bench model_range, `make model-params CORNER=...`), which names the commit it measured (e10bf2b, the DCO with its oxide bias, fine-bit drivers and 1 kOhm vmid divider). On that commit the sweep's own model runs (design runs, model on schematic parameters) gave spur_dbc -55.5 / -56.4 / -58.2 dBc, jitter_ps 0.58 to 0.68 / 0.72 to 0.90 / 0.51 to 0.64 ps, bw_mhz 3.27 / 2.88 / 2.68 MHz, bw_fcw_mhz 2.88 to 3.54 / 2.57 to 3.02 / 2.29 to 2.64 MHz, bw_dco_noise_mhz 2.98 to 3.92 / 2.60 to 3.15 / 2.13 to 2.68 MHz, bw_sampler_noise_mhz 2.88 to 2.99 at ss and 2.42 to 2.68 MHz at ff, and spur_fcw_dbc at most -52.5 / -46.7 / -55.1 dBc, every one inside its limit, and the CI run on e660b2a, whose model bench measures the blocks itself, gave the same spur and bandwidth at 21+1/256 to the printed digit. Near a whole FCW the LMS now averages x over 32 or 64 edges, and the spur rows are judged after four million cycles of calibration from K 5% high. Over FCW 20 to 24 (`make spur-sweep-all`, 65 to 103 FCWs a corner, the parameter files of e10bf2b) every FCW meets -35 dBc and the -40 dBc stretch at every corner: the worst spur is -45.4, -41.0 and -47.0 dBc at tt, ss and ff, each at a fraction that folds the DTC's 16-code pattern into the loop bandwidth, and within 3/1024 of a whole FCW it is at most -50.0, -44.5 and -53.7 dBc (model on schematic parameters, notes Loop model, section Fractional spur over the range).

A bandwidth control holds the loop gain. The band search aims the kick alpha K_fine at 78 kHz x 4438 / (K FCW), where K FCW = 1/(f_R LSB) follows the DTC's LSB and with it the inverters' speed and the ring's jitter (the nominal 5,050 serves until the LMS has calibrated K, or while K sits at a rail). In TRACK, once the LMS residual has stayed balanced, a trim perturbs the prop code by plus or minus its own value on every reference edge with a pseudo-random sign and correlates the sign with the decision after each pb-high cycle. That gives the loop gain whatever sigma_e is made of, white sampler noise included, and the trim scales prop and rho together toward 0.896 of the linear loop's gain for 3.0 MHz over windows of 2^17 decisions. K is kept across FCW writes and rescaled by the ratio of the DCO periods. Over 40 model cases (FCW 20, 22, 24 and 21+1/256 at three corners with the DCO noise as estimated and 3 dB either way, and 0.2 and 0.4 ps of white sampler noise at ss and ff) bw_mhz lies at 2.13 to 3.92 MHz (`python3 tools/bandwidth_cases.py`, model on the parameter files of e10bf2b; 2.23 to 3.98 MHz on commit 6beea57's files). A fixed kick of 78 kHz x FCW/22 gave 1.30 to 5.87 MHz over the same cases. The calibration at FCW + 1/8 near a whole FCW is built behind a control bit and off at reset, because it lengthens a cold start there to 110,000 to 255,000 cycles; one gain estimate scatters by about 6.5% against the 5% aimed at (pending bandwidth-trim, notes Logic and Loop model). The loop benches preset prop for 78 kHz x FCW/22, because their 64 cycles end long before the trim starts.

![Phase noise by source](doc/img/phase_noise.png)

The closed loop runs by the specification's two-run scheme at every corner. The settling run (bench loop) has a behavioural oscillator and counter fitted at the corner and every other block on transistors, with the Verilated logic acting. It starts from preset codes 15 ps from lock and runs as many reference cycles as the loop model takes to settle from the same state, 30% more and the 32-cycle window (at most 86, now 64 at every corner), and lock_error_ps is the largest timing error over the last 32. The loop model then runs from the settling run's own codes, oscillator table and start error, and step_error_pct compares how many cycles each takes to settle within 5 ps of its lock mean. The cycles bench runs the whole deck on transistors from lock, thirteen cycles 6 ps late of the sampler's decision point and eleven cycles about 6 ps early, each judged over its last ten, and then stops the reference. Every net the logic reads carries a flip-flop input and its wire in both decks. The whole transistor loop from a 15 ps start (make loop-transistors, 70 cycles) gave lock_error_ps 4.24, 8.40 and 2.87 at tt, ss and ff; at ss it was still slewing at the end of the run. The notes Closed loop in ngspice describe the benches and the runs.

![Settling runs at three corners](doc/img/lock_transient.png)

| Figure | Limit | tt / ss / ff | Bench | Level |
|---|---|---|---|---|
| Timing error at the alignment cycle (start_error_ps) | 15 ps within 3 ps | 15.53 / 15.24 / 15.59 ps | loop | schematic and Verilated RTL, fitted oscillator and counter |
| Largest timing error over the last 32 cycles (lock_error_ps) | at most 10 ps | 2.70 / 4.39 / 5.02 ps | loop | schematic and Verilated RTL, fitted oscillator and counter |
| Mean timing error over the same cycles (lock_mean_ps) |  | -1.69 / -2.42 / -2.24 ps | loop | schematic and Verilated RTL, fitted oscillator and counter |
| Cycles to settle within 5 ps of the lock mean (settle_cycles) |  | 25 / 26 / 26 | loop | schematic and Verilated RTL, fitted oscillator and counter |
| The same in the model from the run's own state (model_settle_cycles) |  | 23 / 24 / 24 | loop | schematic and Verilated RTL, fitted oscillator and counter |
| Model against the settling run (step_error_pct) | at most 20% | 8.00 / 7.69 / 7.69% | loop | schematic and Verilated RTL, fitted oscillator and counter |
| CPU time of the loop bench (measurements and settling run) |  | 20.0 / 20.1 / 20.5 minutes | loop |  |
| Counter increments wrong over both starts (count_errors) | 0 | 0 / 0 / 0 | cycles | schematic and Verilated RTL |
| Decisions of the wrong sign, and a difference of the two starts' changes of the wrong sign (sign_errors) | 0 | 0 / 0 / 0 | cycles | schematic and Verilated RTL |
| Correction over eight cycles, half the difference of the starts |  | +1.92 / +1.82 / +1.60 ps | cycles | schematic and Verilated RTL |
| Common drift over eight cycles, half their sum (positive: the DCO slow) |  | -0.34 / +0.29 / +0.78 ps | cycles | schematic and Verilated RTL |
| Lock offset on transistors, mean decision point (lock_offset_ps) |  | -0.14 / -0.03 / -0.16 ps | cycles | schematic and Verilated RTL |
| Loss of reference flagged and output gated (lor_cycles) | at most 4 cycles | 2.80 / 2.82 / 2.78 | cycles | schematic and Verilated RTL |
| Shortest output pulse (min_pulse_pct) | at least 40% | 43.28 / 40.76 / 44.60%, and 49.18 / 49.28 / 48.98% with the skewed output chain (design runs on 100fc3a) | cycles | schematic and Verilated RTL |
| Output duty cycle, the period farthest from 50% (duty_pct, project row duty) | 47 to 53% | 50.81 / 50.61 / 51.02% | cycles, design runs on 100fc3a | schematic and Verilated RTL |
| Power of the analog blocks at 5.5 GHz (total_mw, row power) | at most 30 mW at tt | 5.37 mW at tt: DCO and its dividers 5.15, output buffer 0.12, bias 0.07, DTC 0.01, counter 0.01, sampler 0.01 | power, design run on 6ee27a2, before the output chain's skew (Power notes) | schematic |
| CPU time of the cycles bench (its ngspice runs and measurements) |  | 27.7 / 25.9 / 33.9 minutes | cycles |  |

The cycles bench judges the loop's correction on the late start's change of timing error less the early start's, which must be negative. A residual frequency error of the DCO moves both starts alike and drops out of that difference, so it is printed beside it as the common drift, and a start whose own change goes against its decisions is only reported. Each start must stay at least 1 ps on its own side of the decision point, and the late start's first three cycles (before the gear and the first decision act) and the early start's first are left out of the change. The fine code comes from a second free run in which the logic acts from the late start with its integral step at zero, because once the logic acts at the gear's prop the whole-deck DCO runs about 300 kHz fast at ff of the free run with the logic in reset. Before this, the early start at ff read as a sign error although the correction was right (design failures, The cycles bench read a right correction as wrong at tt). The counter's ripple is clocked through the same two gates by which ckr lags the falling ckv edge, so each sample sits about half a DCO period from the ripple on either side; before, at ss, the sample of bit 5 caught the wrap from 63 to 0 (design failures, Sampler and counter).

The acquisition gear triples prop at every corner (at ff with the code clipped at 127) and steps the first slew's integral eight times faster, so the settling runs settle in 25 to 26 cycles and need 64. The CI run on e660b2a took 3,792 s (63.2 minutes) of wall time on 8 cores with nothing else running (build, tests, rows, the logic fault and the circuit fault), and 282.0 CPU-minutes, inside the budget of 75 minutes and 420 CPU-minutes; its longest bench run, the cycles bench at ff, took 33.9 CPU-minutes. It ended SIGNOFF OPEN with 23 of 34 items met, every failing row on the pending list and both faults caught: the logic bench with the LMS sign fault counted 25 failures, and the model bench with the DTC tap skip, which measured every block again, gave a spur of -23.03 dBc at tt. No bench reads what another wrote: the loop and cycles benches each measure their own presets, and the model bench measures every block itself. A bench runs a second ngspice run only on an idle core. The run on c29e5d8 took 4,273 s and 424.6 CPU-minutes on another machine of the same kind, which ran the benches 1.5 to 2 times as slowly, so on a machine like that one this run would not fit the budget (pending ci-budget). The notes Closed loop in ngspice give the cost of each bench at each corner (section CI budget).

With every local wire load doubled (0.3 fF) the DCO, the loop's lock and the cycles bench's figures hardly move, and the spur at FCW 21+1/256 stays at -55.9, -53.6 and -57.6 dBc (row spur_wire2, model bench design runs), but three margins lose more than half: the DTC's fine span against a tap (1.017 to 0.934 at tt) and with it its INL (0.82 to 1.42 ps), the sampler's decision point (-1.07 to -3.17 ps at ss in the model bench's search), and the printed bandwidth at ss (2.88 to 4.21 MHz, where the sampler's metastable window widens from 0.77 to 2.06 ps). The notes Wire loads give every margin at both loads with its run; the DTC's fine stage and the sampler are not hardened yet.

The block benches also ran at four corner crossings (slow and cold, fast and hot at low supply, and the passives spread against the transistors). On the 14-bit DCO the range and band overlap hold at all four, and the fine room misses at ss_0p665v_m40c (-0.53%) and holds at the other three. The DTC range, the counter (rerun at all four with its ripple clock), the bias and the output buffer hold at all four; the DTC INL misses at three of them and the DTC LSB is over 0.8 ps at the two slow ones. The sampler's decisions are right 2 ps either side of its flip at all four crossings, and its offset misses its own 2 ps budget at the two slow ones (-2.67 and -2.83 ps), as it does at tt and ss. The notes Corner crossings hold the table.

## Maximum time step

The kit's BSIM-CMG model gives ngspice no truncation error, so the maximum step alone sets accuracy. `make timestep` halves it until no block figure moves by a tenth of its budget, and finds 1 ps at tt and ss (the generated time-step notes, schematic). The benches do not use it yet: the dco bench and the loop run at 3.6 ps and the DTC at 2 ps, because 1 ps would cost about three times the CI budget. Between 3.6 and 1 ps the DCO frequency moves about 0.15% and the DTC gain about 2.7%, which the loop's own fine code and the LMS take up, and the DTC INL about 0.1 ps.

## Tools

CI needs a machine with 8 cores. Every row at every corner costs over 400 CPU-minutes of ngspice, and the CI run stops at 120 minutes, so on 2 cores (about 220 CPU-minutes in that time) it cannot finish. `.ci/run` prints the core count with its wall and CPU time.

The project needs these tools on PATH: `signoff` (the project's sign-off), ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy, and g++. `signoff run signoff/sesdtc.toml` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on the pending list, `signoff/pending`.

## Set-up

Build everything and run the loop model at the typical corner on its committed parameter file (a few seconds once built):

```
make
```

Pass the tests (the command CI calls):

```
make build && make test
```

`make bench BENCH=dco` runs one block bench at the typical corner (`CORNER=` picks another), `make loop` the settling run of the closed loop, `make cycles` the cycles bench and `make model-params` the model bench into build/model-params, all of which CI runs at every corner. Runs that do not fit the CI budget are make targets whose results are recorded in doc/: `make loop-transistors CORNER=...` (the whole transistor loop), `make loop-behavioural CORNER=...` (the loop on fixed behavioural blocks, no rows), `make dco-char CORNER=...` (the DCO's band nearest 5.5 GHz: fine gain, kick slope, skew, drift, fine room and power, which the dco bench in CI no longer measures), `make dco-dnl CORNER=...` (the same with the fine DNL at the large carries), `make model-wire2 CORNER=...`, `make spur-sweep-all` (the model's spur over FCW 20 to 24), `make logic-bench`, `make timestep` and `make crossings`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: dco, dtc, sampler, counter, cgm_bias, outbuf |
| rtl/ | loop logic in SystemVerilog, its top sesdtc_logic and the d_cosim wrapper sesdtc_cosim |
| model/ | the event-driven C++ loop model around the Verilated logic, and its parameter files |
| benches/ | ngspice decks, command benches and their measurement code; behavioural/ holds the fitted oscillator and counter of the settling run |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code (pytest), of the logic (Verilator, Icarus), of the model, the logic bench around the model, and planted faults |
| doc/ | design notes, design review, failures, datasheet figures |
| tools/ | generators of the committed plots |
