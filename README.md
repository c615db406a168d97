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

Block figures come from the clean-clone run of .ci/run on commit 7419edf, whose `signoff run` ran each bench that a row uses at its corners (build/signoff/sesdtc/report.json is the reference), each with the maximum step it names. The logic figures come from the logic bench in the same run. The CPU times were taken while five other simulations shared the 8 cores.

| Figure | Limit | tt / ss / ff | Bench | Level |
|---|---|---|---|---|
| Lowest DCO frequency (fmin_ghz) | at most 5.0 GHz | 2.88 / 1.85 / 4.36 GHz | dco, 3.6 ps step | schematic |
| Highest DCO frequency (fmax_ghz) | at least 6.0 GHz | 8.64 / 6.59 / 10.80 GHz | dco | schematic |
| Smallest band overlap (overlap_pct) | at least 10% | 88.6 / 79.6 / 93.2% | dco | schematic |
| Largest band step (band_step_pct) | at most 1.3% at tt | 1.20 / 1.58 / 0.88% | dco | schematic |
| Fine LSB near 5.5 GHz (kfine_khz) | | 30.4 / 29.4 / 30.0 kHz | dco | schematic |
| Fine span, 14 bits (span_pct) | half a band step plus drift each side | 9.03 / 9.16 / 8.99% | dco | schematic |
| Room left after half a band step and 10 mV plus 20 K (fine_room_pct) | at least 0 | 0.75 / 1.27 / 0.48% | dco | schematic |
| Fine DNL at codes 64, 1024, 2048 | within 1 LSB | at most 0.23 / 0.88 / 0.25 LSB | dco | schematic |
| Fine DNL at code 8192, 0.15 ns after the code changes | within 1 LSB | -8.6 / 16.7 / 1.6 LSB (0.67 at tt with 3 ns holds) | dco | schematic |
| Prop unit against a sixteenth of K_fine (prop_ratio) | 1 within 4% | 1.049 / 1.118 / 0.980 | dco | schematic |
| ckvb against ckv at the sampler (skew_ps) | under 1 ps | 0.45 / 0.24 / 0.45 ps | dco | schematic |
| Supply and temperature sensitivity | | 7.5 / 7.1 / 6.9 GHz/V, -4.9 / -3.4 / -6.4 MHz/K | dco | schematic |
| DCO and bias power at 5.5 GHz | (30 mW for the IP) | 4.02 / 2.64 / 6.11 mW | dco | schematic |
| CPU time of the dco bench | | 27.1 / 30.5 / 26.5 minutes | dco | |
| DTC range (range_ps) | at least 240 ps | 399.8 / 561.3 / 291.6 ps | dtc, 2 ps step | schematic |
| DTC range, wire loads doubled | at least 240 ps | 494.8 / 703.0 / 356.1 ps | dtc at wire_cap 3e-16 | schematic |
| DTC LSB (lsb_ps) | 0.5 to 0.8 ps | 0.783 / 1.098 / 0.570 ps | dtc | schematic |
| DTC INL over the codes the loop uses (inl_pp_ps) | at most 1.0 ps | 0.92 / 1.37 / 1.33 ps | dtc | schematic |
| DTC INL, wire loads doubled | at most 1.0 ps | 1.54 / 1.92 / 1.65 ps | dtc at wire_cap 3e-16 | schematic |
| DTC fine span against a tap (fine_span_ratio) | 1 within 2% | 1.018 / 1.030 / 1.026 | dtc | schematic |
| Extra fref_d edges (glitches) | 0 | 0 / 0 / 0 | dtc | schematic |
| CPU time of the dtc bench, single and doubled wire loads | | 4.8 and 5.7 / 5.9 and 5.8 / 4.6 and 4.5 minutes | dtc | |
| Outputs unknown after reset (reset_unknowns) | 0 | 0 | logic (Icarus) | RTL |
| Failed checks of the logic bench (failures) | 0 | 0 of 50 | logic | Verilated RTL in the model |
| Logic bench with the LMS sign fault planted | more than 0 | caught | faults | Verilated RTL in the model |

The DTC has 477 transistors, every one with whole fins, and its INL meets 1.0 ps at the typical corner only. The fine bank has 14 bits, so a locked loop holds 10 mV and 20 K of drift beside half a band step at every corner (fine_room_pct), and the logic bench holds 1.17 to 1.80 units of that drift on the measured tables. The DNL at code 8192 is read 0.15 ns after every fine cell has switched, while the first sub-node still settles (about 4 ns), so it is a measurement that needs longer holds rather than the bank's DNL. The DNL and prop_ratio figures are steps between neighbouring measurement windows, which scatter by tens of kHz, so they are good to about one fine LSB and 10%. Known misses of these blocks (DTC INL at ss and ff, the prop unit at ss, the DNL readings at code 8192) are in the design failures notes and on the pending list.

The loop model runs the Verilated logic against block parameters that the model bench measures at each corner (DCO and sampler at a 3.6 ps step, DTC at 2 ps). Jitter is an estimate from simulated device noise (BSIM-CMG's default noise parameters, because the kit's cards carry none) and simulated sensitivities. The figures below are from the same clean-clone CI run. The parameter files committed in model/params/ come from design runs of the same bench on the 14-bit DCO (`signoff sim signoff/sesdtc.toml model --corner C`).

| Figure | Limit | tt / ss / ff | Bench | Level |
|---|---|---|---|---|
| Fractional spur at FCW 21+1/256 after the LMS (spur_dbc) | at most -35 dBc (-40 stretch) | -59.2 / -54.4 / -55.0 dBc | model | model on schematic parameters |
| Integrated jitter, 100 kHz to 50 MHz, estimate (jitter_ps) | at most 5 ps | 0.59 / 0.93 / 0.37 ps | model | model on schematic parameters |
| Loop bandwidth, sampler gain sqrt(2/pi)/sigma_e (bw_mhz) | 2.0 to 4.5 MHz | 3.27 / 2.28 / 4.11 MHz | model | model on schematic parameters |
| CPU time of the bench | | 14.1 / 14.3 / 14.4 minutes | model | |

The tracking kick is 78 kHz x FCW/22 (the logic's KICK reset value and the model's presets). The plan's 130 kHz assumed a sigma_e of 1 ps, and with the simulated sigma_e the bandwidth came out at 5.4 and 6.6 MHz at tt and ff. 84 kHz held the window until the DTC table stopped reading its odd taps 0.4 ps slow at ff: with the true INL sigma_e at ff fell to 0.52 ps and the bandwidth rose to 4.73 MHz. At 78 kHz the model gives 3.04, 2.11 and 4.33 MHz on the parameter files of design runs of the model bench (margins of 5.6% at ss and 3.8% at ff). No fixed kick leaves much more, which is why the plan adds a bandwidth control (pending). The loop benches still preset prop for 84 kHz, the kick they were checked at.

![Phase noise by source](doc/img/phase_noise.png)

The closed loop runs by the specification's two-run scheme. The settling run (bench loop) has a behavioural oscillator and counter fitted at the corner and every other block on transistors, with the Verilated logic acting. It starts from preset codes 15 ps from lock and runs 80 reference cycles, and lock_error_ps is the largest timing error over the last 32. An acquisition gear in the logic raises the bang-bang gains while the phase is acquired and takes back what the first slew wound into the integral. CI runs the settling run at the typical corner only, because it costs about 55 CPU-minutes a corner. In the clean-clone CI run on commit 7419edf (schematic and Verilated RTL, 3.6 ps step) it started 15.56 ps late and gave lock_error_ps 2.88 (limit 10 ps) and lock_mean_ps -1.96 over cycles 48 to 79, settling within 5 ps in 28 cycles. The loop locks where the StrongARM decides 50/50, which the model bench puts at -1.45 ps through the DCO's output stage. Outside CI the same bench at ss and ff (commit 7419edf) gave lock_error_ps 2.96 and 3.09 and lock_mean_ps -2.19 and -1.94. The cycles bench (ten cycles of the whole transistor deck, then the reference stops) runs outside CI, and at tt it gave count_errors 0, sign_errors 0, lor_cycles 2.83 (limit 4) and min_pulse_pct 44.25 (limit 40) on the 13-bit DCO. The CI run took 4875 s of wall time and 227.7 CPU-minutes, over the budget of 180, while five other simulations shared the machine, and ended SIGNOFF OPEN. The notes Closed loop in ngspice describe both benches, with the CPU time of each part (section CI budget).

The block benches also ran once at four corner crossings (slow and cold, fast and hot at low supply, and the passives spread against the transistors). The DCO, the DTC range, the counter, the bias and the output buffer hold there. The DTC INL misses at three of them, as at ss and ff, and the sampler bench stops there as it does at tt and ss, because it looks for a q edge that need not come. The notes Corner crossings hold the table.

## Maximum time step

The kit's BSIM-CMG model gives ngspice no truncation error, so the maximum step alone sets accuracy. `make timestep` halves it until no block figure moves by a tenth of its budget, and finds 1 ps at tt and ss (the generated time-step notes, schematic). The benches do not use it yet: the dco bench and the loop run at 3.6 ps and the DTC at 2 ps, because 1 ps would cost about three times the CI budget. Between 3.6 and 1 ps the DCO frequency moves about 0.15% and the DTC gain about 2.7%, which the loop's own fine code and the LMS take up, and the DTC INL about 0.1 ps.

## Tools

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

`make bench BENCH=dco` runs one block bench at the typical corner (`CORNER=` picks another), `make loop` the settling run of the closed loop and `make cycles` the cycles bench, both of which CI runs at every corner. Runs that do not fit the CI budget are make targets whose results are recorded in doc/: `make loop-transistors CORNER=...` (the whole transistor loop), `make loop-behavioural CORNER=...` (the loop on fixed behavioural blocks, no rows), `make dco-dnl CORNER=...` (the fine DNL at the large carries), `make model-wire2 CORNER=...`, `make logic-bench`, `make timestep` and `make crossings`.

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
