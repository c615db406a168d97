# sesdtc

sesdtc is a fractional-N clock IP that gives a SerDes transmitter its 5.0 to 6.0 GHz serializer clock from a 250 MHz reference, on the ASAP7 predictive kit at 0.7 V from -40 to 125 °C. It is a counter-based all-digital PLL with phase prediction. A TSPC counter tracks the integer DCO phase, a digital-to-time converter (DTC) delays the reference by the predicted fraction of a DCO period, and a single-bit sense-amplifier sampler tells the loop whether the DCO edge came early or late. A bang-bang proportional-integral filter steers a three-stage ring DCO, and a sign-LMS loop calibrates the DTC gain against the sign of the residual error. The analog blocks are hand-written SPICE for ngspice, the loop logic is synthesisable SystemVerilog, and the closed loop is simulated on transistors with the Verilated logic inside ngspice.

## Block diagram

```
             +--------------------------- loop logic (rtl/, on ckr) ----------------------------+
             |  phase_tracker: R_R += FCW, e_I = floor(R_R) - cnt, code = K (1 - frac R_R)       |
             |  loop_filter:   pb = !q, fine += -rho b + gain e_I        dtc_lms: K -= mu b x    |
             +-----+--------------------------------+------------------------+---------------+--+
                   | code[8:0]                      | fine[11:0] pb prop_en  | band[6:0]     ^ q, cnt, ckr
                   v                                v                        v               |
  FREF ----> [ dtc ] --- fref_d ---> [ sampler ] <---- ckv/ckvb ---- [ dco ] <--- vbp --- [ cgm_bias ]
                                        |  q, ckr                       |
                                        v                               +----> [ counter ] ---> cnt[5:0], ckv8
                                                                        +----> [ outbuf ] ----> ckout (30 fF)
```

## Results

Every figure names the run that made it and the level it comes from. Figures not listed are not measured yet and stand in `signoff/pending`.

Block figures come from `signoff sim signoff/sesdtc.toml BENCH --corner C` on the schematic netlists (transistors, estimated wire loads, no extraction), run while the blocks were designed. The three values are at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c. `signoff run` reruns the benches that rows of the specification use (dco, dtc, loop), and its report (build/signoff/sesdtc/report.json) is the reference. The last clean-clone CI run gave the same fmin_ghz, fmax_ghz and range_ps to the digits shown, and overlap_pct of 62.2, 43.9 and 74.0%. signoff does not run the sampler, counter, cgm_bias and outbuf benches, because no row uses them, so their figures below come from the design runs alone.

| Figure | Limit | tt / ss / ff | Bench | Level |
|---|---|---|---|---|
| Lowest DCO frequency (fmin_ghz) | at most 5.0 GHz | 3.05 / 1.94 / 4.70 GHz | dco | schematic |
| Highest DCO frequency (fmax_ghz) | at least 6.0 GHz | 9.37 / 7.21 / 11.60 GHz | dco | schematic |
| Smallest band overlap (overlap_pct) | at least 10% | 63.4 / 43.9 / 74.0% | dco | schematic |
| Largest band step (band_step_pct) | at most 1.3% at tt | 1.29 / 1.60 / 0.96% | dco | schematic |
| Fine LSB near 5.5 GHz (kfine_khz) | about 40 kHz | 41.3 / 43.5 / 39.2 kHz | dco | schematic |
| Fine span (span_pct) | at least 2.5% at ss | 3.07 / 3.25 / 2.93% | dco | schematic |
| Fine DNL at codes 64, 1024, 2048 | within 1 LSB | at most 0.17 / 0.24 / 0.10 LSB | dco | schematic |
| Proportional step a cell (prop_step_khz) | half a fine LSB | 21.1 / 22.4 / 20.0 kHz | dco | schematic |
| DCO and bias power at 5.5 GHz | (30 mW for the IP) | 3.95 / 2.58 / 6.01 mW | dco | schematic |
| DTC range (range_ps) | at least 240 ps | 366.9 / 517.7 / 265.1 ps | dtc | schematic |
| DTC range, wire loads doubled | at least 240 ps | 464.7 / 662.5 / 330.7 ps | dtc at wire_cap 3e-16 | schematic |
| DTC LSB (lsb_ps) | 0.5 to 0.8 ps | 0.72 / 1.01 / 0.52 ps | dtc | schematic |
| Extra fref_d edges on code changes (glitches) | 0 | 0 / 0 / 0 | dtc | schematic |
| Sampler timing offset (offset_ps) | | 0.012 / -0.131 / 0.154 ps | sampler | schematic |
| Counter increment errors (count_errors) | 0 | 0 / 0 / 0 | counter | schematic |
| Shortest output pulse when gating (min_pulse_pct) | at least 40% | 49.6 / 49.6 / 49.7% | outbuf | schematic |
| Output buffer power, 30 fF at 5.5 GHz | | 0.123 / 0.109 / 0.141 mW | outbuf | schematic |

The DCO's DNL and proportional step at tt and ff were measured with 4 ns of settling before each precise point, and at ss with 12 ns. The proportional step is the frequency change of one enabled cell when pb toggles, so a decision moves the DCO by plus or minus a quarter of a fine LSB for each enabled cell.

The closed loop runs only at the typical corner so far, on transistors with the Verilated logic (see doc/closed_loop.rst for the run plan and its CPU time). The last clean-clone run of .ci/run took 5153 s on 8 cores, nearly all of it the loop bench, and ended SIGNOFF OPEN with every failing row on the pending list.

| Figure | Limit | Value | Run | Level |
|---|---|---|---|---|
| Timing error at the first cycle the loop acts on (start_error_ps) | above 10 ps by plan | 15.6 ps | loop bench at tt_0p70v_25c, 140 cycles | schematic and Verilated RTL |
| Largest timing error over the last 32 cycles (lock_error_ps) | at most 10 ps | 8.29 ps | same run, and signoff run in the clean-clone CI run (8.289 ps) | schematic and Verilated RTL |
| Mean timing error over those cycles (lock_mean_ps) | | 7.75 ps | same run | schematic and Verilated RTL |
| CPU time of the whole deck | | about 1.1 s a DCO cycle | loop.py --time-only 20 at tt_0p70v_25c | schematic |

The loop settles from 15.6 ps to its final error in about 60 reference cycles and then holds it within plus or minus 0.6 ps. The final error is not zero but a static 7.75 ps, taken between the vdd/2 crossings of ckv and fref_d at the sampler's inputs, so the lock row is met with only 1.7 ps to spare. A static phase offset does not affect jitter or spurs, but it eats the margin of this row. The likely cause is that the DCO's ckvb leads ckv by one small inverter delay, and the StrongARM decides where ckv and ckvb cross, not where ckv crosses vdd/2. It is recorded in doc/failures.rst and stays to be fixed. For the same reason the bench prints no settle_cycles here, because it counts settling to within 5 ps of zero.

![Lock transient](doc/img/lock_transient.png)

The plot comes from timing_error.csv of that loop bench run, drawn by tools/plot_lock.py (`make plots` redraws it from the last `make loop`).

## Tools

The project needs these tools on PATH: `signoff` (the project's sign-off), ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy, and g++. `signoff run signoff/sesdtc.toml` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on the pending list, `signoff/pending`.

## Set-up

Run the main job, the closed loop on transistors at the typical corner:

```
make build && make loop
```

Pass the tests (the command CI calls):

```
make build && make test
```

`make loop-behavioural` runs the same closed-loop bench with behavioural DCO, DTC, sampler and counter, and `make bench BENCH=dco` runs one block bench at the typical corner (`CORNER=` picks another).

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: dco, dtc, sampler, counter, cgm_bias, outbuf |
| rtl/ | loop logic in SystemVerilog |
| benches/ | ngspice decks, command benches and their measurement code; behavioural/ holds the behavioural blocks of the first loop |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code (pytest) and of the logic (Verilator) |
| doc/ | design notes, design review, failures, datasheet figures |
| tools/ | generators of the committed plots |
