Corner crossings
================

The three corners of the specification pair slow devices with low supply and high temperature, and fast devices with high supply and low temperature. A block can also fail where these pull the other way, or where the ideal resistors and capacitors spread against the transistors. ``make crossings`` (benches/crossings.py) runs every block bench once at four such corners, from a scratch copy of the project whose limits file carries them as extra corners. The committed configuration keeps the locked file untouched.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - res_scale and cap_scale
   * - ss_0p665v_m40c
     - ss
     - 0.665 V
     - -40 C
     - 1.2
   * - ff_0p665v_125c
     - ff
     - 0.665 V
     - 125 C
     - 0.8
   * - ss_0p665v_125c_rc0p8
     - ss
     - 0.665 V
     - 125 C
     - 0.8
   * - ff_0p735v_m40c_rc1p2
     - ff
     - 0.735 V
     - -40 C
     - 1.2

Every figure below is from schematic netlists (transistors with estimated wire loads of 0.15 fF, nothing extracted), at the benches' own maximum steps (3.6 ps for the DCO, 2 ps for the DTC, 1 ps for the counter and 2.5 ps for the sampler deck). The dco, dtc, counter, cgm_bias and outbuf runs were made on the tree of the DCO with its single-edge reference change not yet in, so their DNL and prop_ratio figures carry the window-to-window error described in the design failures (about one fine LSB and 10%). The sampler runs were made after its first transient was lengthened to 9 ns, because at ss_0p665v_m40c the 6 ns run held fewer than the 26 DCO edges it measures.

Results
-------

The DCO covers the range with margin at every crossing. fmin is 2.19 to 3.66 GHz (limit at most 5.0), fmax 7.19 to 10.81 GHz (at least 6.0) and the smallest band overlap 67 to 86% (at least 10%). The fine bank's room for half a band step plus 10 mV and 20 K of drift is negative at every crossing, as at the three corners (C3 of the design review).

The DTC's range is 291.6 to 561.3 ps (at least 240), with no glitches. Its INL over the codes the loop uses is 0.79 ps at ss_0p665v_m40c and 1.32 to 1.37 ps at the other three, the same miss as at ss and ff. At ss_0p665v_m40c the LSB is 0.96 ps, so 208 codes span a 200 ps DCO period.

The counter counts without error and delivers ckv8 at every crossing. The constant-gm bias starts at all four (61 to 120 uA). The output buffer gates cleanly, with a duty cycle of 49.6 to 49.8%.

The sampler bench passes at ff_0p735v_m40c_rc1p2 (offset -1.38 ps, skew 0.46 ps, no metastable run) and fails at the other three. There q_ok is 0 because the measurement of q's rising edge after the fourth decision (tq4) found none. The same happens at tt and ss, so it is a fault of the bench rather than of the crossings: q holds its level through the retiming flop, and when the second decision has the same sign there is no edge to find. It stands on the pending list.

The whole table, one row for each printed figure and the last value a bench printed under each name, is in the file below. It was written by the table function of benches/crossings.py from three invocations: the first over every bench, whose dtc figures it read again once the script kept the figures of a bench that misses a row, and a second over the sampler alone.

.. include:: crossings_table.rst
