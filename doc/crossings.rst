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

Every figure here is schematic level (transistors with estimated wire loads of 0.15 fF, nothing extracted), at each bench's own maximum step (3.6 ps for the DCO, 2 ps for the DTC, 1 ps for the counter and 2.5 ps for the sampler deck).

Runs
----

``make crossings`` runs every bench at all four crossings, four at a time. On a machine shared with other simulations we ran the same script a crossing and a few benches at a time, with at most three simulations at once, on the blocks and benches of commit ffce3eb (the 14-bit DCO):

.. code-block:: sh

   SESDTC_JOBS=2 python3 benches/crossings.py --jobs 1 --benches dco,dtc,counter,cgm_bias,outbuf --corners ss_0p665v_m40c
   SESDTC_JOBS=2 python3 benches/crossings.py --jobs 1 --benches sampler --corners ss_0p665v_m40c
   SESDTC_JOBS=2 python3 benches/crossings.py --jobs 1 --benches dco --corners ff_0p735v_m40c_rc1p2
   SESDTC_JOBS=2 python3 benches/crossings.py --jobs 1 --benches sampler --corners ff_0p735v_m40c_rc1p2
   SESDTC_JOBS=2 python3 benches/crossings.py --jobs 1 --benches sampler --corners ff_0p665v_125c

Each wrote its own figure table (``--work`` and ``--table`` in a folder of its own), and ``--benches "" --keep`` on the five tables with ``--doc`` wrote the generated table at the end of this note. The dco bench then ran at ff_0p665v_125c and ss_0p665v_125c_rc0p8 on commit fa8a33a, whose dco bench reads the prop unit as a slope over four prop codes and leaves the DNL at the large carries to make dco-dnl (``SESDTC_JOBS=1 python3 benches/crossings.py --jobs 1 --benches dco --corners C``, one run a crossing, merged with ``--keep``). The prop units at the other two crossings are one-window figures of the older bench, marked "one window". The DTC, counter, bias and output buffer ran again at ss_0p665v_m40c only. After the counter's ripple clock came in (commit 4865243), the counter bench ran again at all four crossings and the sampler bench at ss_0p665v_125c_rc0p8 (``SESDTC_JOBS=1 python3 benches/crossings.py --jobs 5 --benches counter`` and ``--jobs 1 --benches sampler --corners ss_0p665v_125c_rc0p8``, each with a table of its own); their figures are in the text below, and the generated table keeps the earlier counter's.

Their netlists and benches have not changed since the earlier crossings run recorded on commit 2be3a42 (only the DCO and its bench have), and at ss_0p665v_m40c the rerun printed every one of their figures as that run did, digit for digit. For these four blocks at the other three crossings the summary below therefore quotes the earlier run, and says so. Its DCO figures came from the 13-bit fine bank and no longer apply.

Results
-------

The table below judges each figure against its limit at each crossing. A limit is the specification's where it has one and the project's own otherwise, as the README lists them, and the sampler's offset is judged against its testbench's own budget. "Earlier run" marks a figure of the run recorded on commit 2be3a42, and "not run" a bench that did not run there on the current blocks.

.. list-table::
   :header-rows: 1

   * - Figure and limit
     - ss_0p665v_m40c
     - ff_0p665v_125c
     - ss_0p665v_125c_rc0p8
     - ff_0p735v_m40c_rc1p2
   * - DCO lowest frequency (fmin_ghz), at most 5.0 GHz
     - 2.12, holds
     - 3.48, holds
     - 2.46, holds
     - 3.37, holds
   * - DCO highest frequency (fmax_ghz), at least 6.0 GHz
     - 7.75, holds
     - 8.69, holds
     - 6.90, holds
     - 10.43, holds
   * - DCO band overlap (overlap_pct), at least 10%
     - 83.2, holds
     - 92.2, holds
     - 85.8, holds
     - 90.7, holds
   * - DCO fine room (fine_room_pct), at least 0
     - -0.53, misses
     - 2.07, holds
     - 1.41, holds
     - 0.44, holds
   * - DCO DNL at codes 64, 1024 and 2048, within 1 LSB
     - 0.90 at most, holds
     - not run (make dco-dnl)
     - not run (make dco-dnl)
     - 0.98 at most, holds
   * - DCO prop unit (prop_ratio), 1 within 4%
     - 1.061, misses (one window)
     - 0.996, holds (slope)
     - 1.007, holds (slope)
     - 0.921, misses (one window)
   * - ckvb against ckv (dco.skew_ps), under 1 ps
     - 0.44, holds
     - 0.60, holds
     - 0.33, holds
     - 0.46, holds
   * - DTC range (range_ps), at least 240 ps
     - 491.0, holds
     - 384.5, holds (earlier run)
     - 561.3, holds (earlier run)
     - 291.6, holds (earlier run)
   * - DTC INL (inl_pp_ps), at most 1.0 ps
     - 0.79, holds
     - 1.32, misses (earlier run)
     - 1.37, misses (earlier run)
     - 1.33, misses (earlier run)
   * - DTC LSB (lsb_ps), 0.5 to 0.8 ps
     - 0.96, misses
     - 0.75, holds (earlier run)
     - 1.10, misses (earlier run)
     - 0.57, holds (earlier run)
   * - DTC fine span against a tap (fine_span_ratio), 1 within 2%
     - 1.002, holds
     - 1.060, misses (earlier run)
     - 1.030, misses (earlier run)
     - 1.026, misses (earlier run)
   * - DTC extra fref_d edges (glitches), 0
     - 0, holds
     - 0, holds (earlier run)
     - 0, holds (earlier run)
     - 0, holds (earlier run)
   * - Counter errors (count_errors) and ckv8 (ckv8_ok)
     - 0 and 1, holds
     - 0 and 1, holds (earlier run)
     - 0 and 1, holds (earlier run)
     - 0 and 1, holds (earlier run)
   * - Bias start-up (startup_ok)
     - 1, holds
     - 1, holds (earlier run)
     - 1, holds (earlier run)
     - 1, holds (earlier run)
   * - Output buffer gating (gate_ok)
     - 1, holds
     - 1, holds (earlier run)
     - 1, holds (earlier run)
     - 1, holds (earlier run)
   * - Sampler offset (offset_ps), within its own 2 ps
     - -2.67, misses
     - -1.98, holds
     - not run
     - -1.40, holds
   * - Sampler decisions 2 ps either side of the flip (q_ok)
     - 1, holds
     - 1, holds
     - not run
     - 1, holds

At ss_0p665v_m40c the 14-bit fine bank still has too little room. Its span of 9.27% leaves 4.64% either side of the centre, while half a band step (0.76%) and 10 mV and 20 K of drift (4.40%) need 5.16%, so fine_room_pct is -0.53%. The drift is 1.71% from the supply (9.35 GHz/V) and 2.69% from the temperature (-7.37 MHz/K), both at the lock code near 5.48 GHz. At ff_0p735v_m40c_rc1p2 the room is 0.44%, with 3.62% of drift, at ff_0p665v_125c 2.07% and at ss_0p665v_125c_rc0p8 1.41%.

The prop unit misses its 4% window at ss_0p665v_m40c and ff_0p735v_m40c_rc1p2 (1.061 and 0.921), read there by the older bench as a step between neighbouring measurement windows, which carries their scatter (design failures). Read as a slope over four prop codes it holds at ff_0p665v_125c and ss_0p665v_125c_rc0p8 (0.996 and 1.007). The DNL at code 8192 read 7.7 and 7.5 LSB, the reading 0.15 ns after the code changes that the README describes, and is not the bank's DNL. Every other DCO figure holds at both.

The DTC's range holds at every crossing. Its INL holds at ss_0p665v_m40c (0.79 ps) and misses at the other three (1.32 to 1.37 ps), as it does at ss and ff. Its LSB leaves the 0.5 to 0.8 ps window where the devices are slow and the supply low (0.96 and 1.10 ps), and its fine span misses 1 within 2% at the three crossings other than ss_0p665v_m40c. The counter, the bias and the output buffer hold at every crossing. With the ripple clock the counter bench gave count_errors 0 and ckv8_ok 1 at all four crossings, its late run included, with stagger_ps 287.4, 227.7, 337.9 and 166.8, edge_lag_ps 125.7, 123.6, 127.6 and 122.1 and power_uw 9.74, 11.59, 10.40 and 13.56 at ss_0p665v_m40c, ff_0p665v_125c, ss_0p665v_125c_rc0p8 and ff_0p735v_m40c_rc1p2.

The sampler bench ran to the end at all four crossings. Its decisions were right 2 ps either side of the flip after both presets, and q held each preset. The offset misses its 2 ps budget at ss_0p665v_m40c (-2.67 ps, the DCO at 4.42 GHz on band 89) and at ss_0p665v_125c_rc0p8 (-2.83 ps), and holds at ff_0p665v_125c (-1.98 ps) and ff_0p735v_m40c_rc1p2 (-1.40 ps).

The whole table, one row for each printed figure and the last value a bench printed under each name, is in the file below. It holds the runs of this rerun and the two later dco runs.

.. include:: crossings_table.rst
