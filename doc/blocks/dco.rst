dco
===

The DCO is a three-stage inverter ring fed through a light PMOS header. Seven binary band bits switch ideal capacitors on every ring node, twelve binary fine bits and 24 identical proportional cells switch MOS capacitors on a sub-node that hangs from the first ring node through a series capacitor, and a small buffer takes ckv and ckvb from the third node. Frequency rises with the band code, with the fine code and with pb.

.. image:: ../img/dco_tuning.png
   :alt: DCO frequency against band code at fine codes 0 and 4095, typical corner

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
     - 1 runs the ring; 0 opens the header, drains the ring supply and holds the third node low
   * - vbp
     - input
     - header gate bias from cgm_bias
   * - band0 to band6
     - input
     - band code, binary, band0 is the LSB; static
   * - fine0 to fine11
     - input
     - fine code, binary, fine0 is the LSB
   * - prop_en0 to prop_en23
     - input
     - enables of the proportional cells, static
   * - pb
     - input
     - loop decision; 1 raises f by half a fine LSB for every enabled cell
   * - ckv, ckvb
     - output
     - buffered clock and its complement

Every code input drives one inverter (or, for prop_en and pb, the gates of its cell), so the logic sees a gate load only.

Ring and header
---------------

Each stage stacks two slvt devices of 420 fins on each side, which halves the flicker of a single device and sets the power near 4 mW. The slvt flavour gave the smallest spread of the ring's own speed over the corners (0.72 to 1.34 of typical against 0.69 to 1.43 for rvt), and that spread decides whether seven band bits can cover 5.0 to 6.0 GHz everywhere. A 3600-fin NMOS capacitor on every node adds fixed load that follows the transistors rather than cap_scale, which again narrows the corner spread.

The header is two 1500-fin slvt PMOS devices in series, one gated by vbp and one by the enable. With vbp about 0.52 V below vdd they drop about 60 mV at 5.5 GHz, so the ring runs from about 0.64 V. A 2 pF capacitor decouples the ring supply. When en falls, a 40-fin NMOS drains that supply and a 100-fin NMOS holds the third node low, so ckv stops high with no short pulse.

Bands
-----

Band bit k puts 2^k x 5.2 fF (times cap_scale) on each ring node through an slvt NMOS switch of 2^k x 6 fins, so every bit has the same switch RC. With the switch open, the plate is pulled to vdd through 120 kOhm / 2^k from the bit's own true-level inverter, which is also scaled with the bit. The plate then swings around vdd and never below ground. Left floating, a plate settled through the switch's reverse conduction and leakage, and the frequency drifted by about 200 ppm over 10 ns after every band change.

The step between adjacent bands is largest at the top band, where the node capacitance is smallest. It is held under 1.3% there, which leaves a tuning range of about three to one.

Fine and proportional banks
---------------------------

The fine and proportional capacitors sit on one sub-node, which couples to the first ring node through a 2 pF series capacitor and is held at ground by 500 Ohm. Only the first stage carries this sub-node, because 24 proportional cells on every stage would add 48 transistors and slow the closed-loop run. Wire and junction capacitance on the sub-node is common to every bit, so it scales every bit alike.

Fine bit k is a single pmos_rvt capacitor of 2^k x 0.28 fins, gate on the sub-node and source and drain driven by the bit's inverter. A fine bit at 1 sets its source and drain to ground, which turns the capacitor off and raises f. The inverter is 2^k x 0.25 fins, so every bit sees the same drive RC. A fixed 8-fin driver on the MSB could not hold the source and drain of its 100 fF capacitor at 5.5 GHz (omega R C about 4), and the MSB then moved f by 32 LSB less than the other eleven bits together.

The series capacitor is ten to thirty times the sub-node capacitance, so the fine gain varies only by about 6% from the attenuation as the code moves across the bank. The gain also grows with f squared, about 6% more over the 3% span.

Each proportional cell is a 0.14-fin capacitor (half a fine LSB) on the same sub-node. Its source and drain are pulled to vdd unless both prop_en and pb are high, in which case an NMOS gated by prop_en connects them to pbb, the inverted pb. A NAND stack here had a floating middle node that made the operating point fail at the fast corner, and the pull-down to pbb avoids it. Because the cells see the same swing and drive as the fine bits, the ratio of a cell to a fine LSB does not move with the corner.

Device sizes
------------

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - ring, 12
     - slvt, 420 fins, two in series on each side
     - flicker; about 4 mW at 5.5 GHz
   * - NF1 to NF3
     - nmos_rvt, 3600 fins
     - fixed node load that follows the transistors over corners
   * - NPh, NPen
     - pmos_slvt, 1500 fins each
     - about 60 mV across the header at 5.5 GHz
   * - NNdis, NNstop
     - nmos_rvt, 40 and 100 fins
     - drain the ring supply and stop the ring cleanly
   * - enable inverter
     - 8 fins
     - drives the 1500-fin header gate
   * - band switches, 21
     - nmos_slvt, 2^k x 6 fins
     - same RC for every bit
   * - band inverters, 14
     - 2 fins (switch gates); 2^k fins (plate bias)
     - the plate bias node must stay stiff against the plates
   * - fine capacitors, 12
     - pmos_rvt, 2^k x 0.28 fins
     - LSB of about 40 kHz at 5.5 GHz
   * - fine drivers, 24
     - 2^k x 0.25 fins
     - same drive RC for every bit
   * - proportional cells, 96
     - 1-fin logic, 0.14-fin capacitor
     - half a fine LSB a cell
   * - pb inverters, 4
     - 4 and 2 fins
     - the first sinks every enabled cell
   * - output buffer, 8
     - 4 and 8 fins
     - isolates the ring from the sampler, counter and output buffer

The cell has 214 transistors.

Characterisation
----------------

benches/dcochar.py writes the decks, runs ngspice and turns the ckv waveform into frequencies. A run holds several operating points in turn, each with its codes changed a hold time before its window. The ring starts from a held node rather than from en, so the bias and the sub-node begin near their running levels. Rising crossings of vdd/2 come from a cubic through the four nearest time points, and the frequency is the least-squares slope of crossing time against cycle number over the window. The testbench drives every code through 200 Ohm and loads ckv with 3 fF and ckvb with 1 fF, stand-ins for the sampler, counter and output buffer inputs until those blocks are in place.

.. list-table::
   :header-rows: 1

   * - Mode
     - Settling, window, hold, largest step
     - Use
   * - coarse
     - 3 ns, 1.2 ns, 0.6 ns, 2.5 ps
     - upper half of the band table, fine gain, span, power
   * - coarse, low bands
     - 3 ns, 2.4 ns, 0.6 ns, 4 ps
     - lower half of the band table, so that a window holds four cycles at 2 GHz
   * - precise
     - 12 ns, 4 ns, 1.5 ns, 1 ps
     - DNL and the proportional step, each from a run of codes A, B, A

In precise mode the step B - (A1 + A2)/2 cancels any drift that is linear in time. A run of one code three times gave 0.003 to 0.007 LSB (150 to 300 Hz) at the typical corner with 4 ns of settling, but 0.3 LSB at the slow corner, where something still settles over about 10 ns after the start. With 12 ns it gave 53 Hz there. The per-cycle frequency scatters by about 1 ppm, where linear crossing interpolation had left a 20 ppm beat between the time grid and the period. In coarse mode the span of each band departs from a smooth curve over the band code by 1e-4 of f rms, which bounds the error of a single frequency and amounts to about 1% of overlap.

The band table is measured in Gray-code order, so one switch moves between points. A switch that opens leaves its plate to settle through the plate resistor, so after bit 2 or higher opens the point is measured twice and the second result is kept.

Results
-------

signoff sim dco at each corner (schematic, transistors). fmin and fmax are the lowest and highest frequencies over all bands, overlap is the smallest over the 127 adjacent pairs sorted by frequency, and the other figures are at the band whose centre is closest to 5.5 GHz (band 81 at typical and 110 at the slow corner). prop_step_khz is the step for one enabled cell when pb rises, and prop_off_khz the step for all 24 cells disabled together. DNL uses the local LSB from the codes 64 above and below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - fmin_ghz
     - 3.054
     - 1.939
     - 4.704
   * - fmax_ghz
     - 9.370
     - 7.207
     - 11.597
   * - overlap_pct
     - 63.4
     - 43.9
     - 74.0
   * - band_step_pct
     - 1.291
     - 1.603
     - 0.963
   * - kfine_khz
     - 41.33
     - 43.50
     - 39.19
   * - span_pct
     - 3.07
     - 3.25
     - 2.93
   * - prop_step_khz
     - 21.10
     - 22.36
     - 20.04
   * - prop_off_khz
     - 1.85
     - 1.07
     - 1.47
   * - dnl64_lsb
     - 0.05
     - 0.04
     - 0.00
   * - dnl1024_lsb
     - 0.10
     - 0.12
     - 0.09
   * - dnl2048_lsb
     - 0.17
     - 0.24
     - 0.10
   * - power_mw (DCO and bias)
     - 3.95
     - 2.58
     - 6.01
   * - start_ns
     - 0.97
     - 1.00
     - 0.65
   * - stop_edges
     - 0
     - 0
     - 0

The coverage margins are 9% (ff, fmin 4.70 GHz) and 20% (ss, fmax 7.21 GHz). The typical and fast columns were run with 4 ns of settling in precise mode, and the slow column with 12 ns (see above). At the typical corner a run of one code three times gave 0.003 to 0.007 LSB with 4 ns.

With every wire load doubled (wire_cap 3e-16, typical corner, band 84 at 5.67 GHz) the bench's fine and proportional measurements alone gave dnl64_lsb 0.04, dnl1024_lsb 0.08, dnl2048_lsb 0.17, kfine_khz 43.47 and prop_step_khz 22.16. This was a scratch run of the bench's own code with 12 ns of settling, not signoff sim with --at.

One bench run takes 11 to 13 minutes a corner with three ngspice processes on the shared machine.

CPU for the closed loop
-----------------------

A free-running transient of the DCO and cgm_bias (225 transistors) at 5.67 GHz, typical corner, took 0.26 s of CPU a DCO cycle with a 3.6 ps largest step (49 steps a cycle), and 0.85 s with 1 ps. That is 5.3 ms a time step, 3.5 Newton iterations a step and about 6.5 us a transistor an iteration. 6,600 cycles (1.2 us at 5.5 GHz) of the DCO alone therefore take about 29 minutes at 50 steps a cycle.
