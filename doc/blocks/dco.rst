dco
===

The DCO is a three-stage inverter ring fed through a light PMOS header. Seven binary band bits switch ideal capacitors on every ring node. The 14-bit fine bank and the 7-bit proportional bank switch PMOS capacitors on two sub-nodes that hang in series from the first ring node, and an output stage takes complementary ckv and ckvb from the third node. Frequency rises with the band code, with the fine code and with pb.

Every device has a whole number of fins. The small steps come from capacitive division: one fin on the first sub-node is two fine LSBs, and one fin on the second is an eighth of an LSB. Three resistive dividers bias the open band plates and the two sub-nodes so that no gate oxide sees more than the supply plus 10%.

.. image:: ../img/dco_tuning.png
   :alt: DCO frequency against band code at the lowest and highest fine code, typical corner

The tuning curves are the dco bench's band table at tt on commit f7dd11c (schematic, design run), drawn by tools/plot_tuning.py.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V supply and ground
   * - en
     - input
     - 1 runs the ring, 0 opens the header, drains the ring supply and holds the third node low
   * - vbp
     - input
     - header gate bias from cgm_bias
   * - band0 to band6
     - input
     - band code, binary, band0 is the LSB, static
   * - fine0 to fine13
     - input
     - fine code, binary, fine0 is the LSB, centre code 8192
   * - prop0 to prop6
     - input
     - proportional code, binary, in units of 1/16 fine LSB
   * - pb
     - input
     - loop decision, 1 raises f by prop/8 fine LSB
   * - ckv, ckvb
     - output
     - clock and its complement, matched to within 1 ps at the sampler

Every code input drives one inverter (or, for prop and pb, the gates of its bit), so the logic sees a gate load only. The output stage is its own subcircuit, ``dco_outstage vdd vss r ckv ckvb``, which the sampler bench can also drive from a ring node of its own.

With pb toggling, the DCO moves by plus or minus prop/16 fine LSB about its mean, so a decision kicks it by prop/16 LSB. The loop picks prop = round(16 x 84 kHz x (FCW/22) / K_fine). One unit is about 2.1 kHz, so rounding alone costs at most 1.3% of the target.

Ring and header
---------------

Each stage stacks two slvt devices of 520 fins on each side, which halves the flicker of a single device and sets the power near 5 mW. The slvt flavour gave the smallest spread of the ring's own speed over the corners, and that spread decides whether seven band bits can cover 5.0 to 6.0 GHz everywhere. A 3300-fin NMOS capacitor on every node adds fixed load that follows the transistors rather than cap_scale, which again narrows the corner spread. The ring was 420 fins with 3600-fin loads until the fine bank was rebuilt for its oxides, whose larger capacitance lowered every band by about 13%.

The header is two 1500-fin slvt PMOS devices in series, one gated by vbp and one by the enable. They drop about 60 mV at 5.5 GHz, so the ring runs from about 0.64 V. A 2 pF capacitor decouples the ring supply. When en falls, a 40-fin NMOS drains that supply and a 100-fin NMOS holds the third node low, so ckv stops high with no short pulse.

Bands
-----

Band bit k puts 2^k x 5.0 fF (times cap_scale) on each ring node through an slvt NMOS switch of 2^k x 12 fins, so every bit has the same switch RC. With the switch open, the plate is pulled to vplate (vdd/2 from an 8 kOhm divider with 5 pF) through 120 kOhm / 2^k from the bit's own inverter, which is also scaled with the bit. The plate then swings around vplate, never below ground and never more than the supply from the switch's gate. The switch is twice as wide as it was, so a closed plate swings only about 50 mV below ground. The step between adjacent bands is largest at the top band, where the node capacitance is smallest.

Fine and proportional banks
---------------------------

The first sub-node (sub) couples to the first ring node through a 12 pF series capacitor and is held at vmid (0.43 vdd, a 1 kOhm divider with 2 pF) through 300 Ohm, a time constant of 3.6 ns. When the ring starts, the bank's C-V curve moves the sub-node's mean by about 10 mV, and f follows it by about 0.8 MHz a mV at ff. With a 4 kOhm divider that charge left through about 1 kOhm, and f was still rising 3 MHz between 10 and 40 ns at ff (band 21, fine 8303, dcochar deck saving the bias nodes, schematic); with 1 kOhm it settles within 0.2 MHz from 13 ns on, for 0.4 mW more. Fine bits 2 to 13 sit there as single pmos_slvt capacitors of 2^(k-1) fins, gate on the sub-node and source and drain driven by the bit's inverter of the same number of fins, so every bit sees the same drive RC. A bit at 1 pulls its source and drain to ground, which turns the capacitor off and raises f. One fin there is two LSBs. With the gate at vmid rather than at ground, an on capacitor sees only about 0.4 V, so the slvt flavour and twice the fins a bit keep the span (see Results). The bank then works on the steep part of its C-V curve, and a full-scale fine step leaves a tail while the bank settles: 0.06% of f at ff in the first window after the step, where a 4.8 pF series capacitor had left 0.4% that took some 5 ns to die away (dcochar runs at band 32, 0.6 ns windows 0.9 ns apart, not the bench). The bank before the oxide bias gave 0.013% in the same kind of run (band 39). Fine13 is the same cell as the others at 4096 fins for both the capacitor and its inverter, so it keeps their drive RC.

Each bit's inverter is the last of three, with two of max(1, w/256) and max(1, w/16) fins before it and a dummy gate load that makes the fan-out 17 at both internal nodes, so every bit switches within a few ps of the others, whatever its weight. Before, the logic drove the bit inverters directly, and bit 13's 4096-fin pair put about 1 pF on its pin: at ff, a step from 8192 to 8188 through the loop deck's 1 kOhm logic drive passed through 12284 for some 300 ps, which moved the phase by about 20 ps. With the three stages the same step moves it by about 1 ps (dcochar deck at band 21 with 1 kOhm on every pin, schematic).

The second sub-node (sub2) hangs from the first through 41.7 fF and carries 140 fF to ground and 2 kOhm to vsub2 (0.15 vdd, a 40 kOhm divider with 1 pF) for its bias. The two ideal capacitors divide sub's swing by about four to five, so a fin on sub2 has 1/16 of the effect of a fin on sub, an eighth of an LSB. sub2 swings little enough to sit lower than sub, where its capacitors are fully on and off at every corner; at vmid the prop unit spread from 0.48 to 0.77 of a sixteenth LSB over the corners. Fine bits 0 and 1 are 8 and 16 fins there. Because the division is the ratio of two capacitors that both follow cap_scale, it moves with the corner only through the MOS capacitance on sub2, which is about 5% of that node.

Proportional bit j is 2^j fins on sub2, the same device with the same drive ratio as fine bits 0 and 1, so one unit of pb swing is exactly one fin, an eighth of an LSB. Its source and drain are pulled to vdd unless both prop(j) and pb are high, in which case an NMOS gated by prop(j) connects them to pbb, the inverted pb. A NAND stack here had a floating middle node that made the operating point fail at ff, and the pull-down to pbb avoids it. pb reaches the bits through inverters of 8, 32 and 64 fins, the last of which sinks every enabled bit. Each bit buffers its enable with two inverters, the second as wide as the enable devices, because pbb couples into the enable through the enable device's channel and kicked an unbuffered input 0.12 V past the supply at ff.

The gate swing on sub is nearly the ring's full swing, while on sub2 it is about a fifth of that and the two sit at different levels, so a fin's capacitance change is not the same on the two nodes. We trimmed the 140 fF at the typical corner so that 16 prop units match one measured LSB. The results below give the ratio at every corner (prop_ratio).

The fine gain varies over the code, because the series capacitor attenuates more as the bank's capacitance grows and because the gain grows with f squared. The loop therefore takes K_fine around its own lock code.

Outputs
-------

The output stage takes the third ring node into two chains of equal fan-out (4, 8 and 16 fins). The ckv side is three inverters. The ckvb side replaces the first inverter with an always-on transmission gate of two fins on each side, so it has one inversion less and the same number of stages. Cross-coupled pairs of 1-fin inverters between the middle nodes and of 2-fin inverters between the outputs pull the crossings together. The counter and output buffer load ckv alone, so ckvb carries a 4-fin inverter as a copy of their clock inputs, and the sampler's two inputs load both sides alike. The copy drives 4 fF, because with nothing on its output that output was kicked 60 mV past the rails at ff through the copy's own gate-drain capacitance.

Oxide voltages
--------------

ASAP7 publishes no oxide limit, so we hold every gate oxide of the cell to the corner's supply plus 10%. Three nodes carry the bias for it. The open band plates sit at vplate (vdd/2), so their swing of about 0.3 V either way stays inside the rails. The first sub-node sits at vmid (0.43 vdd). Its swing of about half a volt peak to peak then stays within the supply of an on capacitor's source and drain (at vdd) and body (at vdd), and of an off capacitor's source and drain (at ground). The second sub-node swings about a fifth as much and sits at vsub2 (0.15 vdd). Before the bias, an open plate reached 1.0 V against its switch's grounded gate, and the fine capacitors saw 1.04 V from gate to body and drain at tt.

The dco bench runs one more deck beside the band table, which saves every node a transistor of the cell touches. Its six points go through the code extremes: band 127 and band 0, the fine code at 0, 8192 and 16383, each reached by a half-bank step (the largest the band search makes when it re-centres the fine code), all seven band bits at once, the largest prop code with pb toggled, and prop 0. benches/oxide.py flattens the cell's netlist to ngspice's node names and takes, from the first window on, the largest voltage from any transistor's gate to its drain, source or body. The bench prints it as oxide_v and, divided by the corner's supply, as oxide_ratio, which the project's row dco_oxide holds to 1.1. The code steps are in the judged span, so the kicks of a switching bank count as well as the steady swing. Glitches of the logic's own drivers are not in it, because the deck drives the codes through 200 Ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - oxide_v (V)
     - 0.753
     - 0.696
     - 0.789
   * - oxide_ratio
     - 1.075
     - 1.047
     - 1.073
   * - where
     - fine bit 2's capacitor, gate to body, after a half-bank fine step
     - prop6 enable device, gate to body, at a code change
     - output stage, cross-coupled pair (xout.xk3), gate to drain

The figures are from design runs of the dco bench (``signoff sim``, schematic) on commit f7dd11c at tt and efb3e2e at ss and ff, whose netlists are the same. The largest voltages now come from the kick of a switching bank and the ordinary overshoot of the output stage's cross-coupled pair, not from the bias. Before the bias the same run gave 1.49 times the supply at tt.

Device sizes
------------

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - ring, 12
     - slvt, 520 fins, two in series on each side
     - flicker, about 5 mW at 5.5 GHz
   * - NF1 to NF3
     - nmos_rvt, 3300 fins
     - fixed node load that follows the transistors over corners
   * - NPh, NPen
     - pmos_slvt, 1500 fins each
     - about 60 mV across the header at 5.5 GHz
   * - NNdis, NNstop
     - nmos_rvt, 40 and 100 fins
     - drain the ring supply and stop the ring cleanly
   * - band switches, 21
     - nmos_slvt, 2^k x 12 fins
     - same RC for every bit, a closed plate within 50 mV of ground
   * - band switch gate inverters, 14
     - 2 fins, and 4, 8 and 16 fins for bits 4 to 6
     - drive the top bits' switch gates, which doubled with the switches
   * - bias dividers
     - vplate 8 kOhm with 5 pF, vmid 1 kOhm with 2 pF, vsub2 40 kOhm with 1 pF, ideal parts
     - about 0.8 mA at tt; vmid's 245 Ohm settles the sub-node's start-up charge in about 10 ns
   * - fine bits 2 to 13, 36
     - pmos_slvt capacitor and inverter, 2^(k-1) fins
     - two LSBs a fin on sub
   * - fine bits 0 and 1, 6
     - pmos_slvt, 8 and 16 fins
     - an eighth of an LSB a fin on sub2
   * - fine bit drivers, 112
     - two inverters of max(1, w/256) and max(1, w/16) fins before each bit's inverter of w fins, and a dummy gate load on each of their outputs
     - fan-out 17 at every internal node of every bit, so the bits switch together and each pin is one small inverter
   * - proportional bits, 56
     - 2^j fins, enable buffers of max(1, 2^j/4) and 2^j fins
     - an eighth of an LSB of pb swing a fin
   * - pb inverters, 6
     - 8, 32 and 64 fins
     - the last sinks every enabled bit; pbuf held against the enables' kick
   * - output stage, 22
     - chains of 4, 8 and 16 fins, 2-fin transmission gate, 1- and 2-fin pairs
     - matched ckv and ckvb

The cell has 308 transistors, and its three bias dividers draw about 0.8 mA at tt.

Characterisation
----------------

benches/dcochar.py writes the decks, runs ngspice and turns the waveforms into frequencies. Every deck loads ckv and ckvb with the next blocks themselves: the sampler, with fref_d driven through two kit inverters, the counter running, and the output buffer enabled into 30 fF. These loads run from their own supply, so the DCO's supply current is the DCO's and the bias's alone. That supply ramps from zero because the counter and sampler have dynamic nodes, and every node carries a 1 GOhm shunt for the operating point.

A run holds several operating points in turn, each with its codes changed a hold time before its window. The ring starts from a held node rather than from en, so the bias and the sub-nodes begin near their running levels. All decks use one largest time step, MAX_STEP in dcochar.py (3.6 ps in the runs below), and the bench prints it.

Frequencies come from the three ring nodes, not from ckv. The counter's first stage loads ckv differently on alternate cycles, which moves ckv's edges by about 1e-4 of a period in turn and scattered a 2 ns window by about 1.5 LSB. The rising and falling crossings of the three nodes give six lists of edges, and the frequency is the least-squares period with one offset for each list. A window of a period and a half then holds about three periods. The fref_d edges are placed in the holds, at least 2 ns apart, because the sampler's kickback shortens one DCO period and lengthens the next by about 2e-4.

The skew is the mean over ckv's rising crossings of vdd/2 of ckvb's nearest falling crossing less that edge, so it is positive when ckvb is late.

.. list-table::
   :header-rows: 1

   * - Mode
     - Settling, window, hold (fine code alone)
     - Use
   * - band table
     - 2 ns, 1.6 periods of the run's slowest band, 0.3 ns (0.2 ns)
     - fmin and fmax of every band
   * - precise
     - 2.5 ns, 0.8 ns, 0.3 ns (0.15 ns)
     - K_fine, power, supply and temperature steps
   * - kick
     - 9 ns, 1.5 ns, 1.5 ns
     - pb swing at four prop codes
   * - DNL (``--dnl`` only)
     - 2.5 ns, 0.8 ns, 3 ns
     - DNL at the large carries

The band table visits the bands in Gray order and each band at fine 0 and 16383, entering each band at the fine code the last one ended on, so one switch or the fine code moves between points. Bits 0 to 4 settle within a cycle of a change. Bits 5 and 6 are slow, because a 2-fin inverter drives their switch gates and their plates then settle through the plate resistor: after bit 6 changed the frequency was still 1e-3 off 1.5 ns later. A point after bit 5 changes is therefore measured three times and after bit 6 six times, and the last result is kept. The windows come from a probe of bands 0 and 127, with 1/f taken as linear in the band code.

In precise mode K_fine is taken from the lock code plus and minus 256, where the lock code is the fine code at 5.5 GHz on the band's straight line. The supply steps of plus and minus 10 mV are made in the same run on the DCO's supply, and the two temperatures of plus and minus 10 K are runs of their own with ``.temp`` after the corner's header.

The DNL is measured only when the bench is called with ``--dnl``, because no sign-off figure uses it. It takes the step B - (A1 + A2)/2 of a run A, B, A across each carry (64, 1024, 2048 and 8192), which cancels any drift that is linear in time, in units of the local LSB from the codes 64 above and below. Every point is held 3 ns, because a large carry switches most of the fine bank and the first sub-node then settles through its bias resistor against the series capacitor (about 3.6 ns).

Proportional kick
~~~~~~~~~~~~~~~~~

The kick is a small step, 3 to 4 kHz of pb swing a prop unit, and one window cannot resolve it on this simulator. The kit's model gives ngspice no truncation error, so every deck runs on a rigid 3.6 ps grid, and the ring's period slides against it. A crossing read from the grid is off by a few fs (up to 6 fs on the ring nodes at tt) depending on where it falls between two points, so that error beats with the period, and 0.8 ns windows at a steady code scattered by 35 kHz peak to peak (band 89, fine 8575, 10 to 18.5 ns, dcochar at tt on the schematic). In trial runs of the kick at the same codes (dcochar at tt, not the bench) the ring was still settling from its start, by about 150 kHz between 3 and 10 ns, and the swing read about 2% high 0.5 ns after a pb edge and 0.5% high after 1.1 ns.

``dcochar.kick_slope`` therefore measures the pb 0 to 1 swing at four prop codes (96, 32, 127 and 64, in that order) in one run at the lock code. The run is pb 0, then each code at pb 1 followed by pb 0 again, and each code's swing is its pb 1 window less the mean of the pb 0 windows either side. The first window starts at 9 ns, every window is 1.5 ns (about 8 periods, several beats) and every hold 1.5 ns. The kick per unit is the least-squares slope of the swing over the codes, and the fit's intercept and rms residual are printed with it. The first pb 1 window is the one most exposed to what is left of the start-up, so it takes a middle code, which moves the slope least.

Each window's frequency comes from ``dcochar.grid_fit``, the least-squares period over the six edge lists with, for each list, an offset and two harmonics of the grid phase (where each crossing falls between its two time points). On a synthetic ring with the grid error measured here it takes a 40 kHz step between two 2 ns windows to within 1%, where the plain fit misses by several percent. Where a list's phases do not spread over the window (a beat longer than the window), the terms cannot be told from the period and are dropped. On the transistor runs at tt the grid terms moved a code's swing per unit by up to 3% (at prop 32, 1.5 ns windows), less than the settling did.

The dco bench prints prop_step_khz, the kick of one decision for one prop unit (half the swing slope), and prop_ratio, 16 prop_step_khz over kfine_khz. The model bench takes its dco_prop_step_hz from the same function.

Results
-------

With the oxide bias the dco and dco_char benches gave the figures below (design runs, ``signoff sim``, schematic, wire_cap 1.5e-16, MAX_STEP 3.6 ps, on commit f7dd11c at tt and on efb3e2e at ss and ff, whose netlists are the same). The runs on efb3e2e found their operating points with other options (50 gmin steps in the dco bench's header, a gmin of 1e-10 S in the dco_char decks), which ngrun now applies only to a run whose operating point has failed (design failures, No operating point with the biased fine bank). The coverage margins are 3.3% at ff (fmin 4.84 GHz) and 6.6% at ss (fmax 6.40 GHz), against 13% and 10% before, because the fine bank's larger capacitance narrows the band range. The fine LSB is 37.6 to 39.2 kHz, about 25% above the bank before the bias, and the prop unit is within 3% of a sixteenth of it at every corner. At ff the lock code 8231 puts the K_fine span (256 codes either side) across the 8191 to 8192 carry, so that corner's kfine_khz and prop_ratio include the carry's DNL.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - fmin_ghz, fmax_ghz
     - 3.232, 8.480
     - 2.100, 6.397
     - 4.835, 10.755
   * - overlap_pct
     - 91.94
     - 89.43
     - 93.14
   * - band_step_pct
     - 0.999
     - 1.323
     - 0.946
   * - oxide_ratio
     - 1.075
     - 1.047
     - 1.073
   * - band, lock code
     - 85, 7772
     - 120, 7685
     - 18, 8231
   * - kfine_khz
     - 38.109
     - 39.234
     - 37.606
   * - span_pct
     - 11.439
     - 12.104
     - 10.859
   * - prop_step_khz
     - 2.3416
     - 2.3833
     - 2.3674
   * - prop_ratio
     - 0.9831
     - 0.9719
     - 1.0072
   * - skew_ps, skew_spread_ps
     - 0.325, 0.121
     - 0.158, 0.206
     - 0.407, 0.118
   * - kvdd_hz_per_v
     - 7.47208e+09
     - 7.27113e+09
     - 6.85924e+09
   * - ktemp_hz_per_k
     - -5.04259e+06
     - -3.43787e+06
     - -6.50666e+06
   * - drift_pct
     - 3.216
     - 2.594
     - 3.642
   * - fine_room_pct
     - 2.004
     - 2.796
     - 1.315
   * - power_mw
     - 4.927
     - 3.244
     - 7.443
   * - start_ns, stop_edges, min_pulse_pct
     - 0.813, 0, 42.2
     - 0.984, 0, 39.0
     - 0.629, 0, 43.7
   * - dco bench CPU (min)
     - 7.67
     - 8.31
     - 6.91

The figures in the rest of this section are from the design before the oxide bias.

The figures below come from ``signoff sim`` of the dco bench on the schematic netlists (transistors, wire_cap 1.5e-16, MAX_STEP 3.6 ps), with the sampler, counter and output buffer as loads. They are from the clean-clone CI run on commit 7419edf, on the 14-bit bank. fmin and fmax are the lowest and highest frequencies over all bands, overlap is the smallest over the 127 adjacent pairs sorted by frequency, and the other figures are at the band whose centre is closest to 5.5 GHz. That run predates the kick slope and the ``--dnl`` option. Its DNL rows used 0.15 ns holds and the local LSB from the codes 64 above and below, and its prop_step_khz was half the pb swing of one 0.8 ns window at prop 127, divided by 127. The kick slope that replaces it is in the next table. prop_ratio is 16 prop_step over K_fine, which the loop's formula takes as 1. kvdd and ktemp are at the lock code, from supply steps of plus and minus 10 mV and temperatures of plus and minus 10 K. drift_pct is the move for 10 mV and 20 K together, and fine_room_pct is half the span less half the largest band step and that drift.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - fmin_ghz
     - 2.8771
     - 1.8533
     - 4.3579
   * - fmax_ghz
     - 8.6365
     - 6.5874
     - 10.8007
   * - overlap_pct
     - 88.64
     - 79.55
     - 93.16
   * - band_step_pct
     - 1.198
     - 1.581
     - 0.882
   * - kfine_khz
     - 30.415
     - 29.364
     - 30.039
   * - span_pct
     - 9.031
     - 9.156
     - 8.993
   * - dnl64_lsb
     - -0.027
     - -0.879
     - -0.122
   * - dnl1024_lsb
     - 0.229
     - 0.274
     - -0.217
   * - dnl2048_lsb
     - -0.050
     - 0.449
     - 0.251
   * - dnl8192_lsb
     - -8.585
     - 16.699
     - 1.648
   * - prop_step_khz
     - 1.9933
     - 2.0522
     - 1.8404
   * - prop_ratio
     - 1.0486
     - 1.1182
     - 0.9803
   * - skew_ps
     - 0.454
     - 0.238
     - 0.448
   * - skew_spread_ps
     - 0.233
     - 0.194
     - 0.080
   * - kvdd_hz_per_v
     - 7.46971e+09
     - 7.10384e+09
     - 6.87324e+09
   * - ktemp_hz_per_k
     - -4.93316e+06
     - -3.36209e+06
     - -6.36694e+06
   * - half_band_step_pct
     - 0.599
     - 0.790
     - 0.441
   * - drift_pct
     - 3.165
     - 2.523
     - 3.580
   * - fine_room_pct
     - 0.752
     - 1.265
     - 0.475
   * - power_mw
     - 4.015
     - 2.636
     - 6.110
   * - start_ns
     - 0.829
     - 1.413
     - 0.637
   * - stop_edges
     - 0
     - 0
     - 0
   * - min_pulse_pct
     - 40.3
     - 35.8
     - 42.8
   * - stop_level
     - 1.000
     - 1.000
     - 1.000

The kick slope comes from ``signoff sim signoff/sesdtc.toml dco --corner CORNER`` on commit 7e3e608 (schematic, transistors, MAX_STEP 3.6 ps, two concurrent runs). The swing is per prop unit from pb 0 to 1, and the residual is the rms of the four codes about the line.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - band, lock code
     - 89, 8575
     - 118, 6978
     - 39, 8093
   * - swing a prop unit (Hz)
     - 3732.1
     - 3756.5
     - 3559.1
   * - intercept, residual (kHz)
     - -0.05, 0.23
     - 3.94, 2.57
     - -1.13, 3.71
   * - kfine_khz
     - 30.415
     - 29.364
     - 30.039
   * - prop_step_khz
     - 1.8661
     - 1.8783
     - 1.7795
   * - prop_ratio
     - 0.9816
     - 1.0234
     - 0.9479
   * - ngspice CPU (min)
     - 27.97
     - 27.30
     - 25.00

At tt the swing over the code reads from 3727 Hz a unit at code 64 to 3738 Hz a unit at code 32, so the bank is linear to 0.3% and the slope is known to a few tenths of a percent. The one-window figure of the run on 7419edf, reproduced with the same deck here, was 3987 Hz a unit, 6.8% above the slope, and gave prop_ratio 1.049 where the slope gives 0.982. A reference run with 6 ns windows and 2 ns holds (dcochar at tt, band 89, fine 8575, codes 64, 96 and 127, not the bench) gave a slope of 3744 Hz a unit, 0.3% above the bench's.

At ss the line fits less well (residual 2.57 kHz, intercept 3.94 kHz), and the swing over the code reads 3767 to 3878 Hz a unit, so the slope there is good to about 1%. The second sub-node settles more slowly at 125 C (about 0.7 ns), which the 1.5 ns holds may not fully cover. The one-window figure of 7419edf was 4104 Hz a unit at ss, 9.3% above the slope, and its prop_ratio 1.118 is 1.023 from the slope.

At ff the first code (96) reads 3483 Hz a unit against 3556 to 3579 Hz a unit at the other three, which looks like settling from the start that is slower at -40 C, and the residual is 3.71 kHz. Without code 96 the slope would be about 1% higher. The one-window figure of 7419edf was 3681 Hz a unit at ff, 3.4% above the slope, with prop_ratio 0.980 where the slope gives 0.948, so the loop's assumption of 1 within 4% is not met at ff.

On the 14-bit bank the chosen band at the typical corner is 89 with lock code 8575 (5.478 GHz). On the 13-bit bank it was 84 at the typical corner (lock code 4370), 114 at the slow corner (3152) and 32 at the fast corner (3502). The new cell's fixed capacitance moved every band down by about 4% (fmin 3.00 to 2.88 GHz, fmax 8.98 to 8.64 GHz at tt), which leaves wide margins at tt. On the 14-bit bank the coverage margins are 13% at ff (fmin 4.36 GHz) and 10% at ss (fmax 6.59 GHz).

The fine LSB at the lock code is 30.4 kHz, about 11% below the 34 kHz of the 13-bit bank. The 2048 fins of fine13 add their capacitance to the first sub-node, so the 12 pF series capacitor passes a smaller share of each fin's change to the ring, and the lock code now sits in the middle of a larger bank where more of the capacitors are on. The loop measures K_fine and sets prop from it, so it needs no change. 16 prop units give 0.982 of one LSB at tt (prop_ratio from the kick slope), within the 4% the loop assumes. The one-window step had read 1.049.

With prop = round(16 x 130 kHz x (FCW/22) / K_fine), the kick the plan first set, the kick per decision landed 1.0 to 2.0% under the target at the typical corner and 1.5 to 2.5% under it at the fast corner for FCW 20, 22 and 24 on the 13-bit bank. The loop now uses 84 kHz, for which the logic bench finds alpha K_fine within 1.9% of the target on its tables. At the slow corner prop_ratio was 1.057 on the 13-bit bank and read 1.118 on the 14-bit bank from one window. The kick slopes at the other corners are in the table above.

Sizing the fine bank
--------------------

The loop must be able to hold lock after a band search that can leave it half a band step from the centre of the bank, and then follow the supply and temperature drift of a locked loop. 10 mV with 20 K moves the DCO by 3.17% at the typical corner (kvdd 7.47 GHz/V, ktemp -4.93 MHz/K), and half the largest band step is 0.60%, so each side of the lock code needs about 3.8%. The 13-bit bank spanned 5.1% and fell short by 1.3% of f at tt, 0.7% at ss and 1.9% at ff. The 14-bit bank spans 9.03% at tt, 4.32% below the lock code and 4.71% above it, which leaves 0.75% of f to spare (fine_room_pct). At the slow and fast corners the 14-bit bank leaves 1.27% and 0.48% to spare (CI run on commit 7419edf), so the fast corner has the least room. The supply term is large because the header drops only about 60 mV, so the ring follows vdd almost one for one.

In the logic bench the loop now holds at least 10 mV and 20 K both ways on every table, and the log gives the largest drift held (see the logic bench notes).

Open points
-----------

The largest band step at the typical corner is 1.35%, over the 1.3% we aimed for, at the carry from band 103 to 104. The bands are as before, so this is the binary mismatch of the band bank measured more finely.

The typical and fast corners were run with a hold of 0.05 ns after a change of the fine code alone in the band table, and the slow corner with 0.2 ns. At the fast corner the fmin of band 8, taken 0.05 ns after the fine code fell from 8191, read 0.2% above band 9, so band_step_pct there (1.48% from band 7 to 8) is overstated. The bench now uses 0.2 ns. The same two runs also took both probes in one run and stopped the enable run at 2.3 ns, which the slow corner showed to be too early, so their start_ns, stop_edges and min_pulse_pct come from a shorter run than the slow corner's.

The DNL at the 8191 to 8192 carry read -8.6 LSB at tt on 7419edf, where every other carry was within 0.25 LSB. Most of it is settling. At that carry every fine cell switches, and those runs measured B only 0.15 ns after a change of the fine code alone. A separate run of the same points at band 89 (dcochar at tt, 3.6 ps step, not the bench) read 9.5 LSB with the bench's timing and 0.67 LSB with 3 ns holds, and with the short holds the three windows after the carry moved by up to 330 kHz. The first sub-node settles through 300 Ohm against the 12 pF series capacitor, about 3.6 ns, and we have not found what kicks it when the charges of the cells nearly cancel. ``python3 benches/dco.py --dnl`` now holds every DNL point 3 ns; ``make dco-dnl`` at tt (commit fa8a33a, schematic) gave 0.370, -0.103, 0.657 and 0.665 LSB at codes 64, 1024, 2048 and 8192, and it has not run at ss or ff. If a carry in the loop kicks the DCO as much, 330 kHz decaying over 3.6 ns moves its phase by about 0.2 ps.

On the 13-bit bank the DNL at code 4096 was 1.48 LSB at the slow corner, while every other carry at every corner was within 0.7 LSB. A carry flips fine bits 0 and 1 on sub2 as well, and their 24 fins kick sub2 by a few mV, which then decays through the 2 kOhm bias resistor (about 0.7 ns at the slow corner, where res_scale and cap_scale are both 1.2), so that figure may be settling too.

On the 13-bit bank prop_ratio was 0.981 at tt and 0.979 at ff but 1.057 at ss. The gate swing on sub is nearly the ring's full swing and on sub2 a sixth of it, so the two nodes see different parts of the capacitor's C(V) curve, and at 125 C that difference is larger. The same sub2 kick as above follows every pb edge and may also play a part.

The shortest ckv pulse when en falls (min_pulse_pct) is 38% of a period at the typical corner. It matters only if ckout is still enabled when the DCO stops, which we have not checked.

CPU time
--------

The bench on commit 7e3e608 cost 27.97 (tt), 27.30 (ss) and 25.00 (ff) minutes of ngspice CPU on two concurrent runs, while the machine ran 8 to 10 ngspice runs on 8 cores, so a nanosecond cost about 7.3 s. At tt it simulates 231 ns: the band table 172 ns (three runs), the kick 34.5 ns, the precise runs 13.7 ns, and the probes and the enable run 10.9 ns. Before the kick slope it simulated about 224 ns, of which the DNL runs were 23.7 ns and the one-window kick 3.3 ns. The run of the 14-bit bank at tt on the earlier bench cost 22.4 minutes, and CI on 7419edf took 27 to 31 minutes a corner with three corners side by side. On the 13-bit bank one bench run cost 27.2 (tt), 34.7 (ss) and 25.9 (ff) minutes.

The rows judge only fmin_ghz, fmax_ghz and overlap_pct, so the dco bench that CI runs now measures the probes and the band table alone (about 175 ns at tt). The band nearest 5.5 GHz (K_fine, the kick slope, skew, kvdd, ktemp, fine room and power) and the enable run are the bench dco_char (``make dco-char CORNER=...``, ``benches/dco.py --characterise``), and the DNL is ``make dco-dnl``, which includes them. The figures of the band in this page come from runs of the whole bench before the split, each named where it is given.

The real loads triple the cost of a nanosecond: the DCO and bias alone take about 3.2 s of CPU a simulated ns at 2.5 ps, and with the sampler, counter and output buffer about 10 s (about 7.7 s at 3.6 ps). The band table is three quarters of the cost, and its holds cannot be cut (see the failure notes). Most of the kick's cost is its 9 ns of settling, which the precise lock-code points could share if they moved into the kick's run.
