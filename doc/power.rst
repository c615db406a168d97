Power
=====

The power bench runs the whole IP on transistors at 5.5 GHz and reads each block's supply current. It is the bench ``power`` of sign-off (``python3 benches/power.py``), and the row power judges its figure total_mw at the typical corner against the specification's 30 mW.

Bench
-----

We build the deck with the closed loop's own deck builder, so the DCO, bias, DTC, sampler, counter and output buffer are wired exactly as in the loop and cycles benches, with a flip-flop input and its wire on every net the logic reads. Three things differ. Every block has a supply source of its own (Vdd_dco, Vdd_dtc and so on), ckout drives 30 fF plus its wire as the serializer's clock pin does, and the logic is left out. Its outputs are held by sources instead: out_en follows the bench's enable, so the output is on from 0.4 ns, and the DCO and DTC codes sit at a preset for FCW 22.

A run started from reset would spend thousands of cycles in band search with the output gated, so we start from preset codes. The band and fine code are the ones the loop model presets for 5.5 GHz from the dco_point table of the committed parameter file (model/params/<corner>.params, written by ``make model-params``), which the bench reads as a product preset and names in its log. At tt that is band 85 and fine code 8699. Prop is set for the loop benches' 78 kHz kick (35 at tt), pb is low, and the DTC code is half a DCO period (116 at tt), the middle of the codes the loop uses. The deck starts with uic, so the DCO's inner bias nodes start at their levels as in the cycles bench.

The reference starts at 4 ns, and the counter leaves reset at 8 ns. The averaging window is 20 reference cycles, from 16 to 96 ns. With its inner nodes started this way the ring came within 0.2 MHz of its running frequency from 14 ns in the cycles bench's free run, and the check on the window's halves below shows whether anything still moved. The maximum step is the loop's 3.6 ps.

Checks
------

The bench prints no figure and exits non-zero unless all of these hold:

* ngspice finished (the deck's last echo is in its log, and no error line is).
* Every ckout period from the last rising edge before the window to the first after it is within 1% of 1/5.5 GHz, and the window holds as many rising edges as those periods allow (440 for an exact 5.5 GHz).
* The total power over the window's first ten cycles and over its last ten agree within 1%, so nothing was still settling.
* Every block draws a positive mean power from its supply.

Each block's power is its supply current integrated over the window, times vdd, over the window's length. total_mw is the sum of the six blocks, and the log gives each block's share.

Results
-------

Bench power at tt_0p70v_25c on commit 6ee27a2, transistors (schematic netlists), one run of 15.5 CPU-minutes of ngspice. ckout gave 440 rising edges in the window at 5.4977 GHz, with its worst period 0.22% long, and the two halves of the window read 5.3693 and 5.3694 mW. The budget column is the plan's (sesdtc architecture, section Budgets).

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
     - Share (%)
     - Budget (mW)
   * - dco
     - 5.150
     - 95.9
     - 5
   * - outbuf
     - 0.123
     - 2.3
     - 2
   * - cgm_bias
     - 0.065
     - 1.2
     - 0.2
   * - dtc
     - 0.013
     - 0.2
     - 1
   * - counter
     - 0.012
     - 0.2
     - 2
   * - sampler
     - 0.006
     - 0.1
     - 0.5
   * - Total
     - 5.369
     - 100
     - 10.7

The total is half the plan's budget and far inside the 30 mW limit. Nearly all of it is the ring, whose stages are sized for flicker noise, and the DCO alone is 0.15 mW over its own 5 mW line. The other blocks switch little charge. The output buffer's 30 fF load, for example, takes about 30 fF x (0.7 V)^2 x 5.5 GHz = 81 uW of its 123 uW. The outbuf, counter and bias figures agree with their own block benches at tt (0.123 mW, 11.7 uW and 92.7 uA).

Only the typical corner is run, because the row names it alone.

What the figure leaves out
--------------------------

The logic runs in d_cosim in the other benches and draws no supply current there, so it is not in this deck at all. Its power will come from the OpenROAD flow's report on the routed netlist and is added in the datasheet, and neither exists yet. The reference input and the code inputs are driven by ideal sources, so the charge of the DTC's input gate and of the DCO's code gates is not counted, and with the codes held the prop bank does not switch with pb as it does in lock.
