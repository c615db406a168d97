Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix. Entries are grouped by the part they were found in.

Closed loop and logic in ngspice
--------------------------------

Outputs above bit 31 of the logic came out wrong
   With one 53-bit output vector, prop_en and band read back as copies of lower bits (prop_en 0x4b3ff where 0x1fff was set). The stock Verilator shim of d_cosim reads each output bit with an int shift, so a port wider than 32 bits is garbled. The top now has five output ports of at most 32 bits, and the benches take the port order from the header that vlnggen writes.

Logic outputs stayed at zero until the first ckr edge
   The asynchronous reset of the loop registers had no edge at time 0, because Verilator starts every signal at zero, so the presets only appeared at the first falling ckr edge and the DCO ran at its lowest code before that. The logic is now built with --x-initial-edge, and the bench asserts reset with an edge at 10 ps.

Behavioural sampler gave ckr inverted
   XSPICE flip-flops have 1 ns rise and fall delays by default, so the retimed ckr lagged fref_d by a whole half period and looked inverted. Every XSPICE part of the behavioural blocks now has its delays set.

The loop started 31 ps from lock where 15 ps was planned
   The logic holds its preset DTC code through two cycles of reset synchronisation and aligns on the third, while the reference phase moves on by frac(FCW) each cycle. The start phase is now set for the alignment cycle, and the bench fails if the error there is more than 3 ps from the plan.

vlnggen took Verilator's options as ngspice's own
   ngspice parses every option on its command line, so -G and --top-module were refused. The build passes them after "--". With .sv sources vlnggen writes its library as a hidden ".so", which the build renames.

The transistor loop aligned one cycle early
   In the first run of the whole deck on transistors the timing error at the planned alignment cycle was 38 ps. The sampler's retiming flops power up with ckr high and let it fall at about 1.2 ns, just after the logic had left reset at 1 ns, so the reset synchroniser took one edge before the reference started. Reset is now released at 8 ns, and the bench fails if ckr falls between reset release and the first reference edge.

The DTC gain preset was about 1.7% off in the closed loop
   The same run showed a saw-tooth of about 3 ps with the period of the fraction. The DTC step had been measured with a 1 ps time step and the loop runs with T_V/50, and the simulated delay scales with the step. The DTC step for the preset is now measured with the loop's own maximum step.

No operating point for the whole deck
   ngspice returned NaN on every node. The StrongARM latch, the C2MOS and TSPC stages of the sampler and counter, and parts of the DTC leave nets floating at DC. Every bench of these blocks and the closed loop now ramps the supply from zero and starts with uic.

The loop locks with a static 7.75 ps timing error
   In the 140-cycle transistor run at the typical corner the error fell from 15.6 ps to about 7.7 ps in 60 cycles and stayed there within 0.6 ps, so lock_error_ps reads 8.29 ps against the 10 ps limit. The error is taken between the vdd/2 crossings of ckv and fref_d at the sampler's inputs, while the loop drives to the sampler's own decision point. The DCO's ckvb leads ckv by one small inverter delay (its output buffer has no cross-coupled pair), and the StrongARM compares ckv with ckvb. Not fixed yet: either the DCO gives complementary outputs with no skew or the sampler's input inverters are matched in the loop. The settle figure counts settling to within 5 ps of zero, so it is not printed for this run.

CI over its budget on this machine
   The budget is 75 minutes of wall time and 420 CPU-minutes on 8 cores, 45 for one bench run. The clean-clone run on c7982c1 (attempt 1), the first with the circuit fault, the model bench's range runs and the cycles bench's second free run in CI, took 92.8 minutes and 477.5 CPU-minutes with nothing else running, and the cycles bench at ff 45.2. The causes: the loop and cycles benches of each corner measured the same presets twice (about 6 CPU-minutes a bench), the faults ran one ngspice run at a time after every row (22 minutes of wall time), and a run costs about a quarter more CPU with all eight cores busy than with four (copies of one deck, section CI budget of the closed-loop notes). Attempt 2, on 77108a2: the two benches share one set of presets under a digest of their inputs, the model bench measures the DCO, the sampler and the DTC side by side, and a bench runs more ngspice runs only on idle cores. The run gave every figure as before in 80.0 minutes and 468.7 CPU-minutes, the cycles bench at ff 41.7; the faults' phase fell from 22 to 11.6 minutes, but running them on more cores cost 6.4 CPU-minutes more. Still over on both counts. Attempt 3, on c29e5d8: the tap-skip fault is judged on the spur at tt alone (row spur_tt), and the model bench keeps its DCO and sampler branches, which simulate no DTC, under a digest of what they simulate, so the faulty copy measured only its DTC (4.8 CPU-minutes in place of 61.4, the faults' phase 299 s in place of 693); the cycles bench stops 4.5 reference periods after its last edge, and CI builds with make -j. A shorter start-up for the whole-deck runs was tried and not taken, because the bias's vbp reaches its level only about 5 ns after every start tried (Closed loop in ngspice, section Cycles bench). The run gave every figure as before in 71.2 minutes, inside the budget, and 424.6 CPU-minutes, 4.6 over it, on a machine on which the benches that ran as before took 4 to 12% more CPU than in attempt 2. After three attempts the CPU stays pending (ci-budget) with that figure. What is left is simulation that the rows need at the kit's 3.6 ps grid, most of it the DTC's 477 transistors in the loop decks, and a quarter more CPU a run with all eight cores busy; no row or measurement was dropped to save time. Both stores of attempts 2 and 3 were then taken out, because benches share no results and a fault's copy must measure everything its rows use; the model bench now measures the DCO only at the bands of the FCWs it prints. The clean-clone run on 4078155 took 52.2 minutes and 250.6 CPU-minutes on a machine about twice as fast, and ci-budget stays pending until the specification is built.

Logic
-----

Icarus reported part-selects inside always_comb as unsupported
   They were moved to continuous assignments.

Lock declared during a slew
   The first lock detector accepted a 256-decision window with half of its decisions early, and at FCW 22.5 the loop entered TRACK 20 ps from lock while slewing through zero. Balance is now checked on each quarter of 64 decisions, and the 256 decisions must come in a row.

K_fine measured 0.76% low
   One fine point ran at 22.0008 CKV edges a reference cycle, where the counter advances by exactly 22 every cycle and a count cannot resolve the difference. The lock code is now refined by one more count, and the span is chosen from frac(FCW) so that both points stay clear of a whole number. The worst error over FCW 20 to 24 in the logic testbench is now 0.22%.

Sticky flags could not latch while a clear was pending
   A level clear request, held until the flag read back clear, never dropped once pclk stopped, so the source kept clearing new events. Writing 1 now flips a clear toggle that the source takes once.

First APB access after reset lost
   The register block leaves reset through its own pclk synchroniser, so with pclk stopped the first access met it still in reset. A host must run pclk for two cycles after rst_n rises (doc/registers.rst).

yosys found no sesdtc_logic
   read_slang elaborates only uninstantiated modules as tops and flattened the logic into the d_cosim wrapper. The wrapper is now left out of synthesis with an ifndef SYNTHESIS guard.

Possible false loss of reference at start-up
   The FREF toggle flop leaves reset two reference edges after rst_n, after the ckv8 timer has already started. The timer is now armed by the first toggle, so a reference missing from power-up leaves the loop in RESET with the output gated rather than flagged.

Four times rho during phase acquisition rang
   At K_fine 33 kHz with a 99 kHz kick the loop rang with cycle slips, so the change was reverted. A phase search at the start of PHASE_ACQ replaced it, which took phase acquisition from 400 to 800 cycles down to about 300, and relock after an FCW write from 3,300 to 3,700 cycles down to 2,638 to 2,766.

Output buffer
-------------

No operating point with dynamic flops
   The first synchroniser used TSPC flops and a dynamic latch, whose floating nodes gave NaN on every node of the operating point. Static latches replaced them.

Late enable at 7 GHz at the slow corner
   With rvt latches the enable reached the gate only 10 ps before ckv rose, and the first pulse after enabling was 46.8% of a period. The latches moved to lvt, which gives 25 ps of margin.

Sampler and counter
-------------------

The sampler bench looks for a q edge that need not come
   The bench's sign run measures q_lead from q's rising edge after the fourth decision, but q holds its level through the retiming flop, so when the second decision is also 1 there is no edge and the measure fails. The bench stopped so at tt, at ss and at three crossings (signoff sim sampler, 9 ns first run). The edge is now looked for only when that decision is 1 and the preset held, and the bench bisects its flip and checks the decision 2 ps either side of it (finding M13). It runs to the end at tt, ss and ff.

The first sampler decided 13 ps off the ckv edge
   The StrongARM latch integrates for about 13 ps after its clock edge. Two inverters on ckv and ckvb delay the inputs by the same amount.

q missed its retiming edge at the slow corner
   The set-reset latch settles about 60 ps after fref_d and the master stage of the q flop needed 30 ps more. The flop became a latch, because the set-reset latch already holds the decision, and the set-reset pull-downs were widened to 2 fins.

Counter replica delays too fast
   The replica stages that delay ckr for each bit ran at 17.5 ps against 32 ps a ripple stage. A stacked pull-down in the replica and a 2-fin pull-up on the ripple output match them.

The counter read 31 for 63 at the slow corner
   In the cycles bench at ss (a design run and the clean-clone CI run on af626bf, schematic and Verilated RTL, the bench's early start, cycle 19 of 22) the sampled count read 31 where 63 was due, so two increments read 54 against 22 ckv edges. ckr rises a fixed 149 ps after a ckv edge there, and so 31.7 ps before the next one (59.3 ps before it at ff). That next edge wraps the ripple from 63 to 0, and bit 5, sampled six replica stages after ckr, was caught already fallen while the lower bits were sampled before their ripple reached them. The replicas are therefore slower than the ripple stages by more than about 5 ps a stage at ss, or six stages of stagger leave too little of the 31.7 ps. The ckv edges between ckr edges were 22 or 23 in every cycle, so the count is right and its sample is wrong. The counter bench had not seen it: its ckr sat 26 ps after a falling ckv edge, as at tt, and with 22 edges a cycle from an even count its samples never held 63, so the wrap, the one edge whose ripple reaches bit 5, never came just after a sample. Fix: the ripple is now clocked through a stacked inverter and an inverter, the same two gates by which ckr lags the falling ckv edge in the sampler, so each sample sits about half a DCO period from the ripple on either side (89, 85 and 88 ps before the next edge's ripple at tt, ss and ff in a scratch deck, against 71, 51 and 63 ps before). The counter bench gained a run at 5.5 GHz with ckr 66 ps after a falling edge whose third sample holds 63 before the wrap: the counter before the fix gave count_errors 8 there at ss, the fixed one 0 at tt, ss and ff (design runs of the counter bench, schematic). The cycles bench checks the count over both starts.

DTC
---

Fine span larger than a tap
   Sixteen fine steps covered 1.09 taps, so the delay fell from code 15 to 16. The fine loads were trimmed.

History effect after a full-scale code step
   The internal nodes of disabled tristate multiplexers floated and kept old levels, which moved the next delay by 0.66 ps. Transmission-gate multiplexers replaced them (0.01 ps).

Fine span fell to 0.8 of a tap with wire loads doubled
   Varactor capacitance does not grow with wire load while the taps slow down. The fine stage now switches unit nets whose load is their own wire load plus a junction, so it follows the taps over corners and wire loads.

Coarse INL of 3.3 ps
   Segment loads differed with the multiplexer state. Small gate-load trims on the first tap node of each segment made the segment weights binary at both wire loads. That DTC has since been redrawn.

Fractional fins in the DTC
   The first DTC used a 6.5-fin fine driver and segment trims of 1.32 to 2.56 fins, none of which can be drawn. It was redrawn with whole fins: the coarse steps are uniform by structure (32 buffered taps and a balanced select tree), and the fine steps come from whole load units, so no trim is needed.

A fine stage on one node did not track the taps
   With all 15 units on one node, 16 fine steps were 4.5 to 6% more of a tap at ss than at ff, whatever the switch width or unit gate size, because about 40% of the span came from the loaded node's slow edge in the next inverter. Spreading the units over several nodes, each driven like a scaled tap, brought the difference between ss and ff under 1% in small-deck runs.

Unequal unit weights along the fine chain
   On three nodes of five units, a unit weighed about 30% more on the first node than on the last, so the step from code 7 to 8 was about two LSB. The stage went to five nodes of three units with every bit placed symmetrically about the middle node. The bit-0 unit still weighs 25% more at ss and 30% less at ff, which sets the INL there (1.37 and 1.33 ps). Not fixed yet.

Bench glitch with a short low phase
   With a 0.4 ns low phase, a step to code 511 selected a tap that the falling edge had not yet reached, so fref_d rose at the start of the high phase. Each low phase of the bench now lasts the expected delay of the next code. The loop's 2 ns low phase covers every code.

Step-pattern noise at 2 ps
   With source edges at arbitrary times, the time steps fell differently around each reference edge and moved single delays by up to 0.3 ps. Every source of the dtc bench now switches on a grid of half a DCO period, and code 0 repeats to within 0.01 ps.

Fine span short with doubled wire loads
   The 16 fine steps fall 7 to 9% short of a tap when the wire loads double, because a unit holds more device capacitance than a tap node, and the INL is then 1.5 to 1.9 ps. 3-fin unit gates with 13-fin drivers recovered only about 2%. Not fixed yet.

Odd coarse codes slow at ff
   At ff the odd coarse codes are 0.4 ps slower than the even ones, which goes with the first level of the select tree, and it does not add up with the other coarse bits. The cause is not found.

The DTC characterisation deck stopped at a 2 ps maximum step
   At the typical and the slow corner the earlier DTC deck stopped with "Timestep too small" at a falling edge of its reference pulse, where the same deck finished at 4, 1 and 0.5 ps. The cause is not known. The timestep bench records such a run as failed and judges the DTC figures only from 1 ps down.

DCO
---

Fractional fins in the fine and proportional banks
   Fine bits were 0.28 x 2^k fins with 0.25 x 2^k drivers, and the proportional cells 0.14 fin, none of which can be drawn. The banks now divide capacitively through two sub-nodes, where one fin is 4 fine LSB on the first and 1/8 LSB on the second. tests/test_nfin.py checks every nfin in spice/ after resolving its parameters.

Lock offset from the DCO outputs
   ckvb passed two inverters from the ring and ckv three, and ckv alone carried the counter and output buffer, so the sampler decided about 8 ps away from ckv's mid-swing crossing. dco_outstage now gives both outputs equal stage counts (a transmission gate in place of ckvb's first inverter), cross-coupled pairs across them and a dummy load on ckvb. The skew is 0.37 to 0.53 ps at the three corners with the real loads.

Temperature option ignored
   An .options temp= line after signoff's header .temp was ignored without a message, and the device current did not move at 85 C. A .temp line after the header works, and the bench uses it.

No operating point at ff with the real loads
   The loads' supply starts at zero, which leaves their nodes with no DC path. A 1 GOhm rshunt on every node of the characterisation decks fixed it.

Frequency scatter from ckv
   The period of ckv alternates by about 1.3e-4 because the counter's first stage loads alternate cycles, which scattered 2 ns windows by about 1.5 fine LSB. Frequencies are now taken from the ring nodes.

Reference edges inside the measurement windows
   Sampler kickback at each fref_d edge shortens one DCO period and lengthens the next by about 2e-4. The fref_d edges of the characterisation decks are now kept out of the windows.

Steps between windows of the DCO characterisation are not clean
   A step B - (A1 + A2)/2 between windows of one run is taken as free of drift, but the frequency read with nothing changed moves from window to window. In a run at band 85 and fine 4096 at tt (five equal points, 2.5 ns holds) the windows read -47, +182, +107, +160 and +108 kHz about 5.5357 GHz, alternating with fref_d, which the decks toggled in every full hold and which switches the sampler's input load between latched and reset. With one reference edge in the settling time, as the decks now have, the same run read -47, +146, +169, +136 and +95 kHz, and a 24 ns run wandered between +87 and +178 kHz with a period near 20 ns whose source is not found yet. The pb swing per prop unit at band 85 read 9.3 kHz at prop 16 and 4.8 kHz at prop 127 before the change and 8.7 and 4.75 kHz after it, against a slope of about 4.2 kHz a unit over the codes. Steps of one window against its neighbours (the DNL at one code, the pb swing at one prop code, the loop bench's table at prop 48) are therefore good to about 40 to 60 kHz, which is more than one fine LSB, until the windows are lengthened or the source of the wander is removed.

Shorter band table holds moved the band table
   To save CI time the band sweep of the dco bench was tried at tt with the hold after a band change cut from 0.3 to 0.15 ns and the hold after the fine code swings from 0 to the top from 0.2 to 0.1 ns (17.1 CPU-minutes against 23.1). Points after a change of band bit 0, 1 or 2 moved by 48 to 130 ppm rms, after bit 3 or 4 by up to 4,500 ppm, and after the fine swing by about 600 ppm rms, so overlap_pct fell from 78.76 to 70.11 and band_step_pct rose from 1.222 to 1.346. The holds stay as they were. The fine bank's sub-node is biased through 300 Ω against the 12 pF series capacitor, a time constant of about 3.6 ns, so a large fine step leaves the bank settling well after the 0.2 ns hold as well. This is a candidate source of the window-to-window wander above and is not yet removed.

Free runs read a DCO still settling from start-up
   In the whole transistor deck the ring starts from zero, and the first fine sub-node comes up about 0.22 V high, because r1 rises with the ring supply and Cser carries the step. It decays through Rsub and Cser with a time constant near 4 ns, and the ring's frequency follows: at tt, band 85, fine 3958 and prop 31 it read 5.5252 GHz at 4 ns, 5.5304 GHz at 8 ns and 5.5311 GHz at 11 ns (ring node r1, 1 ns windows, a copy of the loop bench's free-run deck). The characterisation decks start from a DC operating point, or kick the ring with an initial condition, so their sub-node starts near 0 V and they read 5.53112 GHz from 6 ns on for the same codes. The loop and cycles benches measured their free runs from 8 to 12 ns, so the whole-transistor free runs read 1.41 MHz low at tt and 7.15 MHz low at ss, and the fine code set from them left the DCO that much fast once settled. This is the 1 ps a cycle drift that stopped the cycles bench at tt. Runs with the DCO on transistors now release reset, start the frequency window and send the first reference edge 16 ns later (at 24, 24 and 28 ns), when the sub-node is within about 1 mV. The DCO itself still takes about 15 ns after enable to settle within one fine LSB. A smaller Rsub is not a simple cure: with 30 Ω in place of 300 Ω the same codes ran at 6.0 GHz, so Rsub takes part in the bank's loading of r1 at the oscillation frequency and cannot be changed without a new trim.

Slow top band bits
   A 2-fin inverter drives band bits 5 and 6, whose plates then settle through the plate resistor, so with a 0.2 ns hold band 96 read 4.30 GHz in place of 5.99 GHz. Points after those bits change are now repeated and only the repeated point counts.

Fine bank too short for drift after lock
   With 13 bits at 34 kHz the bank spanned 5.1% at typical, but half a band step plus the drift of 10 mV and 20 K needs 3.8% on each side (kvdd 7.5 GHz/V, ktemp -4.9 MHz/K, dco bench at tt). The supply term is large because the header drops only about 60 mV. A 14th bit, fine13, adds a 2048-fin cell of the same kind on the first sub-node. The bank now spans 9.03% at tt with 0.75% of f to spare (dco bench at tt, schematic), and the logic bench holds 1.17 to 1.80 units of that drift on the measured tt and ss tables.

The fourteenth bit lowered the fine LSB
   fine13's 2048 fins add their capacitance to the first sub-node, so the 12 pF series capacitor passes a smaller share of each fin's change to the ring. K_fine at the lock code fell from 33.9 to 30.4 kHz at tt (dco bench), and the prop unit with it. The loop measures K_fine and needs no change, but the 84 kHz kick now takes prop 49 at tt, and the acquisition gear only doubles it.

The fine code's top carry read -8.6 LSB
   The dco bench measures DNL 0.15 ns after a change of the fine code. At the 8191 to 8192 carry every fine cell switches, and the first sub-node settles through 300 Ω against 12 pF (about 3.6 ns). A run of the same points with 3 ns holds read 0.67 LSB against 9.5 LSB with the bench's timing. The DNL runs need longer holds at the large carries. Not changed yet.

Gate oxides of the DCO past the supply
   The open band plates were pulled to vdd and rode on the ring's swing, and the first sub-node was held at ground through 300 Ohm with the fine bank's sources, drains and bodies at vdd. An oxide run through the code extremes (the dco bench's oxide run on the design before the change, tt) found 1.04 V from a fine capacitor's gate to its body and drain, 1.49 times the supply, and 1.01 V across an open band switch. Biasing both from one divider (0.45 vdd, 400 kOhm) failed, because the open switches' leakage pulled the node to 0.19 V. With the sub-node at an ideal 0.3 to 0.5 vdd the largest oxide voltage was 1.06 to 1.11 times the supply, but the fine span fell by 12 to 24%, because the pmos_rvt capacitors at vmid - vdd are barely on; a larger series capacitor did not help, since at 12 pF it already passes nearly all of the change. The bank now uses pmos_slvt capacitors with twice the fins a bit on the first sub-node (one fin is two LSBs), and the sub-node at 0.43 vdd from a 4 kOhm divider with 2 pF. A 4.8 pF series capacitor against 750 Ohm was tried first, to save area. With the bank on the steep part of its C-V curve, a full-scale fine step then left a frequency tail of 0.4% at ff that took some 5 ns to die away (0.16% at tt), which put a fast-corner band of the model's range runs out of reach of its window. Neither a stiffer bias nor a smaller Rsub shortened it, and the 12 pF of the earlier bank takes it to about 0.06%, so the series capacitor stays at 12 pF against 300 Ohm. The extra capacitance lowered every band by about 13% and the fast corner's band steps, so the ring devices went from 420 to 520 fins, the fixed node load from 3600 to 3300 fins and the band LSB from 5.2 to 5.0 fF. A shared bias node for the sub-node and the plates moved the frequency after every band change (the slow corner's band step read 3.0%), so the plates have their own divider at vdd/2. The second sub-node swings about a fifth as much, and at vmid the prop unit spread from 0.48 to 0.77 of a sixteenth LSB over the corners, so it sits at 0.15 vdd on a divider of its own (prop_ratio 0.97 to 1.01 in the dco_char bench). Three smaller kicks then set the largest voltage: the pb buffer's output when every prop enable switched with pb (1.098 times the supply at tt), an unbuffered prop enable kicked by pbb through the enable device's channel (1.16 at ff) and the unloaded output of ckvb's dummy inverter (1.08 at ff). The pb buffer is now twice as wide, every prop cell buffers its enable with an inverter as wide as the enable devices, and the dummy drives 4 fF. A dummy made of two gate capacitors instead left the operating point singular at tt, and other decks still failed there (next entry). The dco bench now prints oxide_ratio, which the project's row dco_oxide holds to 1.1.

No operating point with the biased fine bank
   With the fine and proportional capacitors on their biased sub-nodes, ngspice reported a singular matrix at the internal drain nodes of those capacitors (and of the fixed node loads) and gave up on the operating point in some decks at tt: two runs of the dco_char bench, one of the band table, the kick run of the model bench and the cycles bench's DCO table. The same decks passed with one code or one degree changed. A gmin of 1e-10 S in the DCO decks passed the first of these and failed another, and 50 gmin steps in every deck's header failed a band table run, the kick run and the DTC noise deck at ff, which had passed with the defaults. No single option passed every deck, so ngrun now repeats a run whose operating point failed with gmin 1e-9, then rshunt 1e8, then 50 gmin steps, and the log of a repeated run names the option that found it. A run that fails in any other way is not repeated.

The cycles bench stopped at ff on the biased fine bank
   In the clean-clone CI run on 85b864a the cycles bench at ff (band 21, preset fine 8303 from the DCO table) read the whole deck's free run with the logic in reset at 5.535354 GHz, 4.10 MHz fast of the target, where the table put that code on the target. The bench then set the fine code to 8192, and in the second free run the logic's codes held for only one reference cycle, so the bench stopped and the rows track_count, track_sign, lor and min_pulse had no value at ff. At tt the same bench passed on f7dd11c (design run).

   Two causes were found by rerunning the bench at ff and the dcochar deck with the bias nodes saved (schematic).

   - The fine bits had no drivers of their own: the logic drove each bit's inverter, and bit 13's 4096-fin pair put about 1 pF on its pin. In the second free run the gear's take-back stepped the code from 8192 to 8188 across the mid-scale carry, bit 13 fell about 300 ps after bits 2 to 12 rose through the deck's 1 kOhm logic drive, and the code passed through 12284. The DCO ran up to 220 MHz fast for some periods, the phase moved by about 20 ps, and the late start crossed the decision point. Each bit now has three stages of fan-out 17, the last its inverter, with dummy gate loads where the next stage is smaller, so the bits switch together and every pin is one small inverter. The same step in the dcochar deck at band 21 with 1 kOhm on every pin moved the phase by about 20 ps before and about 1 ps after.
   - When the ring starts, the bank's C-V curve moves the sub-node's mean by about 10 mV, and that charge left through Rsub and a 4 kOhm divider (about 1 kOhm seen from vmid), so f was still rising 3 MHz between 10 and 40 ns at ff (band 21, fine 8303, about 0.8 MHz a mV of vmid). The DCO table's windows and the kick's pb 0 windows fall in that rise, and the whole deck, whose sub-node starts elsewhere, sat at another point of it. The divider is now 1 kOhm (0.7 mA), and f settles within 0.2 MHz from 13 ns on.

   With both mended (commit e10bf2b) the bench passed at ff, and at tt it stopped in the same way: its deck starts with uic, so the open band plates, the second sub-node and its divider charged from ground through 8 kOhm and 40 kOhm, and the DCO rose 5.5 MHz from 2 to 42 ns at tt (the bench's free-run deck with the logic in reset, run for 45 ns). The bench now starts those three nodes at their dividers' levels, beside the first sub-node and vmid, and the same deck then stays within 1.4 MHz from 6 ns and 0.2 MHz from 14 ns. Design runs of the bench on that start (commit db4d26c, schematic and Verilated RTL) gave count and sign errors 0, lor 2.80, 2.82 and 2.78 cycles and min_pulse 43.3, 40.8 and 44.6% at tt, ss and ff, in 24.9, 30.1 and 23.5 CPU-minutes (the three corners side by side). The whole transistor loop (make loop-transistors) does not start those nodes at their levels yet (pending loop-long).

Loop model
----------

A preset start could not be requested over APB
   The loop takes CTRL through a synchroniser that resets to CTRL_RESET, and the sequencer chooses between the preset start and band search on the first ckr edge after reset, before a written bit has come through. The model therefore verilates the logic a second time with CTRL_RESET = 0xF for preset starts. Not fixed in the logic yet: the preset bit on that edge should come from a register that is already steady. The register map and the logic notes (Preset start) said for a time that the bit could be set by a write over APB, where a 1 written and dco_en then cleared and set again starts the loop with a band search; they now say that only the reset value acts.

The first tracked cycle of a preset start carries a stale DTC code
   On the aligning edge the DTC code is computed with K_RESET, because the LMS loads DTC_K on that same edge, so the first tracked cycle is about 37 codes off when DTC_K differs from K_RESET. The model and the benches place the start error on the cycle after it. Not fixed in the logic yet.

Sampler and model bench
-----------------------

Offset through the first DCO's outputs
   Through the first output stage ckvb fell 8.5 ps (tt) and 11.3 ps (ss) before ckv rose, and the sampler flipped 6.9 and 9.0 ps late. The matched output stage brings the decision point to -0.20 ps in the loop bench's free run at tt.

StrongARM stall near the flip
   Within a few tenths of a ps of the flip, oa and ob part by a quarter of the supply and then wait for the next ckv edge, taking 110 to 134 ps, and at ff decisions 21 fs apart came out in the wrong order. The offset search accepts mixed decisions over at most 0.2 ps and reports their span as the metastable window.

The sampler's slow decision at doubled wire loads
   The model bench at wire_cap 3e-16 stopped at tt on "q was not at a full level when read". In the search's fourth round a decision about 0.3 ps from the offset reached the latch late, so q fell through 0.17 V at 1.5 DCO periods after its fref_d edge, where the bench read it, and reached ground by 1.75 periods. The bench now reads q just before the next test's fref_d edge, 5 ps ahead of it (the last test's at the end of the run), and still fails on a q between the levels. The same search at ss with doubled loads widens the sampler's metastable window from 0.77 to 2.06 ps (Wire loads). With that reading the model bench at ss then stopped in the CI run on 420b7a5 on "the latch did not decide within a DCO period": in the search's fifth round a test 1.78 ps before the crossing left the StrongARM's outputs parted by a quarter of the supply until the next reset, the stall that the entry above describes, and q kept its level. A stalled or slow latch decision now counts as a slow decision timed up to the read, with q as the decision the loop would see, and a run in which no latch decision is seen fails.

Sampler noise bias lost at ss
   A DC sweep to find the sampler's noise bias lost its operating point at ss. The bias is now found by bisecting single operating points with rshunt 1e7.

Deck benches get only the cells they instantiate
   The sampler bench could not reach dco_outstage on its own, so it instantiates the whole DCO and drives the sampler through the DCO's own output stage.

DTC codes missed the sum of their parts at the DCO's step
   At a 3.6 ps step the model bench's DTC run failed its check codes by 0.81 ps at tt and 2.9 ps at ff, because the tap decomposition was checked at 2 ps. The model bench now measures the DTC at dtcchar's own 2 ps step and says so in the parameter file.

Closed loop
-----------

Counter model counted half-done carries
   The first fitted counter rippled at the transistor stage delay (29 ps a stage at tt) and sampled every bit at ckr, so a carry still rippling was counted wrong. A wrong count at alignment left a standing integer error that the acquisition path turned into a frequency ramp, and the first settling runs at tt, ss and ff slipped DCO periods. The model now ripples at 1 ps a stage and delays ckv8 on its own.

The first DCO's ckv had a 45% duty cycle
   On the whole transistor deck at tt, ckv and ckout were high for 81.0 ps and low for 99.8 ps, so the glitch-free gate could not give more than 44.8%, and the shortest pulse was 42.85% at ring start-up. The outbuf bench drives ckv from a symmetric source and did not show it. On the DCO of e660b2a ckv runs the other way, high for 56.22% at tt (outbuf_duty bench, schematic), and the output chain now carries a skew that brings ckout to 50.52% (commit 100fc3a, Output buffer, section Duty cycle).

alpha came from an assumed cell step
   The pb swing of one cell was 27.70 kHz at tt when measured at the loop's step, against the quarter LSB assumed before, so alpha fell from 13 to 9 cells for the same kick. The loop bench now sets the prop code from the measured swing.

The settling run costs about twice the estimate
   The 335-transistor settling deck cost 19.4 s of CPU a reference cycle on the shared machine, and with the 477-transistor DTC 27 s, against the 10 s estimated. Four fifths of it is the DTC: the same 16 ns without the DTC cost 21.9 s of CPU against 105.9 s, and without the output buffer 96.7 s (4,542 time points each). The run is now 70 cycles, the output-stage run leaves out the DTC, and the settling from the start error is the step compared with the model.

The proportional kick read up to 32% high from one window
   The loop benches took the kick as one window's step at prop 48, 4.93 kHz a unit at tt, and the dco bench at prop 127, 3.99 kHz. ngspice takes a rigid grid on this kit, and sub-nanosecond windows scatter by tens of kHz as the ring period beats with it. The kick is now the slope of the pb swing over four prop codes, with 1.5 ns windows whose grid-phase terms are fitted: 3.73 kHz a unit at tt, within 0.3% of a 6 ns-window reference. The presets now take prop 45 at tt where they took 34.

The settling run overshot when the gear stepped down
   The proportional bank adds its swing only while pb is high, so a prop code of 3 alpha holds the mean 2 alpha K_fine above a code of alpha. The model's kick was symmetric about the table, so it did not see that the gear's step-down left the transistor DCO 168 kHz slow at tt, which the integral took up only at the tracking rho. The settling run overshot to -3.6 ps at cycle 37, and the model and the settling run settled in 42 and 28 cycles. The loop filter now takes the mean of a prop change back from the integral on the same decision, the model's kick is one-sided, and the model starts from the settling run's own state: 31 cycles in the run and 29 in the model at tt, with no overshoot past the lock mean (before the kick slope). With the one-sided model the logic bench's relock after FCW 22.0 to 22.5 at ff had taken 3,103 cycles (limit 3,000) until the filter's take-back was added.

The whole transistor loop's free runs did not settle at tt
   Four free runs at tt read +631, -262, +85 and -262 kHz for fine codes six apart, because a 4 ns window's frequency carries the grid scatter. The free runs now take the table's offset as the mean over every run so far, and after four runs apply the last correction without another run. At tt, ss and ff the free runs then settled in two runs.

The DCO in the whole deck runs at another frequency than on its own bench
   With the codes held by ideal sources in place of the logic, the free run of the whole deck at tt read about 0.5 MHz slower than the closed loop did at the same codes. The bridges' events add time points, and on the rigid grid the DCO's frequency follows them. The cycles bench's free run keeps the logic, held in reset. The settling run's oscillator is fitted on the dco bench's deck, which has no logic, so its table can differ from the whole deck's by this much, which the loop's integral takes up.

The cycles bench read a right correction as wrong at tt
   The first run of the two-start cycles bench left the DCO 140 kHz fast of its free run's figure, because the DCO still drifts after start-up, and that outweighed the tracking kick (then 63 kHz). The early start's error fell where its decisions asked for a rise, and sign_errors was 1 although the correction itself (+0.17 ps over eight cycles) had the right sign. The logic now keeps its acquisition gear in the bench, as after any preset start, so the correction is the geared kick and the slewing integral, and tt gives sign_errors 0 with a correction of 113 kHz against 88 kHz of drift. At ss the drift is 196 kHz against a correction of 156 kHz, and the early start still reads as a sign error (attempt 2 of 3). The DCO there goes on settling well past the sub-node's 4 ns: with the DCO and bias alone at ss it rose about 0.5 MHz from 10 to 30 ns. Finding the slow node and starting it with .ic, or a later first edge, is the next attempt.

   Attempt 3: runs of the bench's free-run deck for 120 ns with the logic held in reset found no slow node. The sub-node, sub2, vbp, vbn, the ring supply and the header's mid node were steady from 16 ns, and 8 ns windows of the DCO stayed within 30 kHz from 16 to 120 ns at tt, ss and ff. Over 8 to 16 ns the DCO read 36, 76 and 17 kHz slower, and the bench's free run read its frequency over 8 to 12 ns, 166 kHz below the settled figure at ss. The window is now 16 to 24 ns. At ss the residual fell to 33 kHz against a correction of 236 kHz and sign_errors is 0 (design run, prop 41, so the gear triples it). At ff the fine code the free run sets is right: a free run at that code read within 17 kHz of the aim, pb 0 with prop codes 0, 43, 86 and 127 read within 14 kHz of each other (dco bench deck), and a free run with a reference edge in every cycle read 23 kHz from the one-edge run. Yet in the closed loop the DCO ran fast of what those runs predict, by more as prop grew. Per reference cycle (ckv edges fitted between reference edges, same codes as logged by the bench): with pb 0, prop 43 and fine 7827, after reset was released, it ran 110 kHz fast of the free run at that code; with pb 1, prop 86 and fine 7824 to 7825, about 340 kHz fast of the free run plus the kick slope; with pb 0, prop 86 and fine 7823 to 7824, about 300 kHz fast. The logic's codes were as planned (the gear's take-back moved fine by -3). So the late start crossed the decision point in its tenth cycle and the bench stopped, and the early start's error fell 0.72 ps where its decisions asked for a rise. What differs from the free run is the logic acting: its outputs switch through the bridges every cycle, and on the kit's rigid 3.6 ps grid the DCO's frequency follows the time points (it read 1.25 MHz faster in the whole deck than on the dco bench's deck at ff). That the offset grows with prop at pb 0 is not explained. The cause at ff is not found; track_sign stays pending. A later design run at ff with the counter's ripple clock (which moves the DCO's load) ran to the end: the late start moved 1.13 ps toward the decision point without reaching it, the early start's error fell 0.22 ps where its decisions asked for a rise, and the common drift of the two was -0.68 ps over eight cycles (117 kHz fast) against a correction of +0.46 ps, so sign_errors read 1. With the gear tripling prop at ff (code clipped at 127), the first slew's eightfold integral and starts 6 ps out (design run on 9118a79), the correction grew to +0.57 ps but the drift to -1.06 ps (183 kHz fast), and sign_errors still read 1; at tt and ss it read 0 with drifts of 28 and 72 kHz.

   Attempt 4 changed how the correction is judged, following the review after the corners in CI. A start's own change carries the DCO's residual frequency error, so the correction is now the late start's change less the early start's, which the common drift leaves alone, and a start whose own change goes against its decisions is only reported. The fine code now comes from a second free run in which the logic acts from the late start with rho 0. At ff it read the DCO 314 kHz fast of the aim where the run with the logic in reset had set the fine code, so the DCO's offset once the logic acts is real and comes with the gear's prop of 127: the per-cycle frequencies of that run and of the closed loop at pb 1 agreed within 30 kHz on average once the nine fine codes between them were taken off. The first design run (schematic and Verilated RTL, ten cycles a start) gave sign_errors 0 at tt and ff, but its common drift at ff read +1.07 ps (186 kHz slow) where the DCO's steady frequencies at pb 1 and pb 0 averaged about 50 kHz slow. The late start's first three cycles still run at the preset prop and pb low until the gear and the first decision act, and the early start's first at the late start's pb, and those cycles biased both starts' changes. They are now left out of the change. The design runs with that bench gave sign_errors 0 at tt, ss and ff, common drifts of +0.10, +0.01 and +0.61 ps (17, 1 and 105 kHz slow) against corrections of +1.57, +1.58 and +1.66 ps, and differences within 0.12 ps of what the logged codes predict. Those runs took 43.4, 40.4 and 51.7 CPU-minutes, over the 45 of one bench run at ff, so the first free run now stops after the first edge and the second reads two held cycles instead of four. In the clean-clone CI run on c7982c1 the bench gave sign_errors 0 at tt, ss and ff and took 41.8, 38.2 and 45.2 CPU-minutes, still just over the 45 at ff (pending ci-budget).

The DTC table's split error misses 0.1 ps at the 2 ps step
   With one code on every tap and each fine code on two taps, a code rebuilt from the other cycles misses its direct simulation by up to 0.110 ps at tt and 0.185 ps at ff (0.095 and 0.165 ps with doubled wire loads), where ss gives 0.028 ps. The same fine code differs by up to 0.2 ps between its two taps at ff, an effect of where the edge falls on the 2 ps grid: at 1 ps the miss at ff is 0.048 ps, at about 1.6 times the CPU. The old table gave every odd tap the change measured at code 16 alone, which made odd coarse codes read 0.4 ps slow at ff, so inl_pp_ps at ff fell from 1.33 to 0.62 ps with the new table.

The bandwidth at ff rose over its window with the true DTC table
   With the DTC table built from every tap, the INL at ff fell from 1.33 to 0.62 ps, sigma_e from 0.56 to 0.52 ps, and the model's bandwidth at ff rose from 4.11 to 4.73 MHz (model bench, design run), over the 4.5 MHz limit, at the 84 kHz kick. The logic's KICK reset value and the model's presets now aim at 78 kHz x FCW/22, which gives 3.04, 2.11 and 4.33 MHz at tt, ss and ff on the same parameter files. The margins left (5.6% at ss, 3.8% at ff) show that a fixed kick barely holds the window, as finding M1 says.

A first circuit fault stopped the model bench instead of moving its rows
   A slip feeding tap stage 4 of the DTC from t2 gave -26.6 dBc at tt, but at ss and ff the model bench stopped on the DTC table's check of the sum of its parts, which counts as no catch. The planted fault now skips tap 12, which the model bench measures and turns into -27.1 dBc at tt.

Logic around the model
----------------------

Relock after an FCW write of 20.0 to 24.0 takes more than 3,000 cycles
   Band search and the K_fine measurement take 2,320 cycles of every relock. At ss, frequency acquisition hands over with the fine code 9 LSB short, because 64 cycles of zero e_I cannot resolve less, and phase acquisition then takes 960 cycles instead of about 270. Doubling rho in PHASE_ACQ alone gave 3,030 (ss) and 2,640 (ff) cycles. An acquisition gear now multiplies prop by m and rho by m squared in phase acquisition until q has reversed 16 times, and the relock takes 2,640 cycles at ss and ff.

Lock and LMS deadlock at FCW 21+1/256
   With K 10% off, the timing error ramps slowly over each 256-cycle window, so no 64-cycle quarter is balanced, the loop stays in PHASE_ACQ where the LMS is off, and K is never corrected. It happens on the measured ss table with K 10% low. The LMS now runs in PHASE_ACQ after the phase search. K converges, the monitor declares lock and the loop reaches TRACK, 0.32% above T_V / LSB of the measured 13-bit ss table.

Preset starts dropped lock when K's reset value differed from the preset
   The tracker took the counter offset on the first loop edge after reset, whose reference came from the code of K_RESET (300) with the DCO still on the reset band, while every later code came from the preset K (172 codes at ss, 140 ps less delay). The counter then named a neighbouring DCO edge, e_I was nonzero from cycle 4 and lock was lost on cycle 7 from every start phase at ss, and from 11 and 4 of 39 at tt and ff (model, -76 to +76 ps). A start programmed over APB behaves the same, because K_RESET is fixed. The tracker now takes its code from the K register in RESET and the offset on the second loop edge, and no start phase loses lock at any corner.

Bandwidth above its window with the planned kick
   With the 130 kHz kick the model gave 5.37 and 6.63 MHz at tt and ff, because the simulated sigma_e (0.56 to 0.94 ps) is below the planned 1 ps. Lowering the kick also raises sigma_e, since the loop then leaves more DCO noise in the error, so the bandwidth falls faster than the kick. The kick is now 84 kHz x FCW/22, which gives 3.24, 2.33 and 4.09 MHz on the committed parameter files.

The lower kick slowed settling from 15 ps to about 134 cycles
   At 84 kHz the bang-bang path slews about 0.06 ps a cycle. The acquisition gear (a factor of up to 3, limited so that prop fits in 127) brings the settling back to 39 cycles at tt and ff in the model.

The gear's factor in reset would have mis-set the settling run's fine code
   The settling run measures the free-running DCO with the logic held in reset and assumes the preset prop. The first gear applied its factor in reset, which would have set the fine code about 4.7 LSB high. The factor now acts only while the bang-bang path runs, and the prop output is registered.

K drift at FCW 21+1/256 grows as the kick falls
   In the noise-free logic bench an exact K drifts down 0.114 code in 10^6 cycles at 82 kHz (limit 0.1), depending on the DTC code's rounding pattern, while 84 kHz gives 0.087 to 0.095 code. The cause in the loop is not removed, so the kick was set at 84 kHz rather than the 82 kHz that would balance the bandwidth margins. A clean preset start leaves R_R's fraction at 0 and the drift at 0.134 code in 10^6 cycles (0.372 code the other way from 137/1024). The 0.087 code before came from the fraction the phase search left after the preset start had dropped lock, so the logic bench check r2_k_holds_fcw_21.0039 fails since the preset start was repaired.

An exact DTC gain walked at FCW 21+1/256 once the preset start kept lock
   With the preset start repaired, K walked down 0.134 code in 10^6 cycles from its exact value (logic bench, noise off, limit 0.1 code). The walk was the covariance of the decisions with x, not the mean of x (E[b] was 6e-6). It came from the loop's own response to the slowly moving fraction: bursts of late decisions after each rounding step of the DTC code, and the integral's limit cycle locked to the 256-edge pattern. The LMS now correlates the decisions with the fast part of x (x less its mean over 16 edges, plus its mean over 1,024), and with x itself while b x summed over 1,024 updates exceeds 32. The hold now ends 0.027 code low. It still creeps, 0.057 code low after 3 x 10^6 cycles in a model run, toward a balance point about 0.15 code low, so the check passes at its 10^6 cycles but not at equilibrium. In model runs with T_V / LSB moved over 263.6 to 266.3 codes an exact K still walked 0.02 to 0.27 code (noise off), which comes from the rounding of the DTC code; a dithered rounding in the phase tracker removed most of it in a trial of the analysis program and is not built yet. The spur moved by at most 0.8 dB (ss, model).

The gear left a 6 ps overshoot in the settling run on transistors
   In the settling run at tt (loop.py, schematic and Verilated RTL, 96 cycles) the error fell from 15.6 ps through the decision point at cycle 40, overshot to about -7 ps by cycle 73 and came back at only about 0.06 ps a cycle, so the last 32 cycles averaged -6.38 ps against a decision point of -0.20 ps. The gear had wound up the integral during the slew. Every decision of the slew steps the integral the same way, and from 15 ps it reached about 1.8 times the geared kick by the crossing (model, tt and ff), and rho times m squared keeps that ratio as it is at the tracking gain. In TRACK the first run of 8 equal decisions after arming now steps the integral four times faster and its reversal takes back all that the gear added, while later runs and PHASE_ACQ keep m squared rho. The model's lock window now averages within 0.3 ps of the decision point at every corner (14-bit parameter files, noise off; within 0.4 ps over 20 seeds on the 13-bit files).

A large step of the table left the loop unlocked
   In the system testbench (tests/rtl, RTL against a plant) a sudden 8% or 10% step of the whole table left the loop unlocked for 14,000 cycles, and the fine clamp flag was never set, so no band search started. A 7% step, and slow drift in the logic bench, reach the clamp and search again. Not investigated yet.

The LMS had not converged near a whole FCW after two million cycles
   Over FCW 20 to 24 (make spur-sweep-all on the committed parameter files, model) the spur was -31.5, -35.1 and -29.3 dBc at FCW 20+1/1024 at tt, ss and ff, with K still 1.2 to 3.4% high after the spur row's two million cycles from a preset 5% high. Near a whole FCW the gain error is a sawtooth with the fraction's period, well inside the loop bandwidth, so the loop follows it and the sampler sees it only for some tens of edges after each wrap, while the LMS's fast mean of x ran over 16 edges and had decayed before the loop had pulled the step in. Judging the balance over 16 wraps of the fraction before leaving the coarse step (z = x) was built and converged more slowly than the logic it replaced (K +1.94% against +1.71% at ff 20+1/1024 and +0.29% against +0.15% at ss 22+1/1024 after four million cycles, model), because near a whole FCW the coarse step is the slow one. Fix: within 3/1024 of a whole FCW the fast mean runs over 64 edges (one step away) or 32 edges (two or three steps away), which took K to +0.14% and -0.08% in the same runs, and the spur's calibration is four million cycles. After it the spur at 20+1/1024 and 23+1023/1024 is -46.7 dBc or lower at every corner (model, Loop model, section Fractional spur over the range).

A first bandwidth control held the window but not its target
   A control that dithers the DTC code by one code on one edge in eight and correlates the decisions that follow with the dither was tried in the logic and the model (FCW 21+1/256, the committed parameter files, seed 1). Its first estimator measured the sampler's gain alone and took alpha K_fine from the KICK register, so it could not see a prop code that disagrees with KICK, and with noise off it read the dither-led decisions as a high gain, cut the kick and let an exact K walk 0.43 code in the logic bench (limit 0.1). A second estimator, from how far the seven decisions after each dithered one lean back, fixed both and kept every case of the model inside 2.0 to 4.5 MHz (2.22 to 4.12 MHz with the DCO noise 3 dB either way and up to 0.4 ps of white sampler noise). But its estimate wanders by about 20%, and it moved the typical corner from 3.05 to 4.12 MHz against a 3.0 MHz aim and the slow corner to 2.22 MHz, so it would leave less margin than the fixed kick at tt. It is not in the design. A longer estimation window, or an estimator with less variance, is the next step (pending bandwidth-control).

   Attempt 2 scaled the kick with the DTC's LSB and then added a correlation trim. All figures are from the loop model on the committed parameter files, seed 1, at the 40 cases of the bandwidth control (``python3 tools/bandwidth_cases.py DIR``, the notes Loop model, section Bandwidth over the cases). With the fixed kick of 78 kHz x FCW/22 (commit 229d690) bw_mhz spanned 1.30 to 5.87 MHz and 12 cases missed. A fit of the kick that gives 3.0 MHz at the three corners and FCW 20, 22, 24 and 21+1/256 found it proportional to (K FCW)^-0.96 and to FCW^-0.08, so the aim became 78 kHz x 4438 / (K FCW), without the factor FCW/22 (residuals -7 to +10%, the largest at the fractional FCW). That kick alone (commit e1851ab with ``--trim 0``) gave 1.93 to 4.78 MHz with 4 cases out, because 3 dB of DCO noise either way moves the bandwidth by a ratio of up to 2.4 at one corner and FCW (ss, FCW 20: 2.02 to 4.78 MHz), more than the 2.25 the window allows. The trim then measures the loop gain by perturbing the DCO's prop code by plus or minus prop on every edge and correlating the sign with the next decision over pb-high cycles (the notes Loop logic, section Bandwidth trim). Aimed at the linear loop's 3.0 MHz, it held ss and ff at 2.74 to 3.48 MHz but put tt at 3.47 to 4.60 MHz, one case out (tt, FCW 24, DCO noise 3 dB low). The estimate agreed with the bandwidth that the model computes with the sampler gain lowered by its metastable window (2.69 to 3.41 MHz at every case) and not with bw_mhz, whose gain sqrt(2/pi)/sigma_e leaves the window out. The window is 0.99 ps at tt against 0.47 and 0.30 ps at ss and ff, so the trim, which sees the real gain, raised the kick at tt by the 25 to 30% that the window takes away.

   Attempt 3 keeps the design of attempt 2 and aims the trim at 0.845 of the gain that gives 3.0 MHz, which centres bw_mhz in its window at every corner. On commit e1851ab, and with the same figures on 4ad6f24, every case holds: bw_mhz 2.26 to 3.86 MHz, 13% above the lower limit and 14% below the upper, with the bandwidth at the windowed gain at 2.20 to 2.91 MHz, jitter at most 1.43 ps, the spur at 21+1/256 at most -50.4 dBc and the closed-loop peaking at most 2.4 dB. The aim is a compromise between the two linearisations: at tt the loop's real bandwidth, by the windowed gain, sits at 2.56 to 2.86 MHz, below the 3.0 MHz aim. With the noise-free logic bench an exact K at FCW 21+1/256 first walked 0.13 code in 10^6 cycles (limit 0.1), because the trim read the unbounded gain of a loop without noise and drove its scale to the floor of 1/4, and a lower kick lets K walk (the entry K drift at FCW 21+1/256 grows as the kick falls). An estimate beyond four times the target now leaves the scale alone, and the walk is 0.016 code. With the LMS change near a whole FCW merged and the spur's four-million-cycle calibration, the same cases gave 2.10 to 3.80 MHz, 5% above the lower limit, so the aim was raised to 0.896 of the 3.0 MHz gain, which gives 2.23 to 3.98 MHz, 11% inside either limit (commit 6beea57, Loop model, section Bandwidth over the cases).

