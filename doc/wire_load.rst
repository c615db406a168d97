Wire loads
==========

Nothing analog is drawn on this kit, so a wire load on every local net stands in for the layout. Every subcircuit puts wire_cap from each of its internal nets to vss (0.15 fF in the corners of the specification), and the study doubles it to 0.3 fF with ``--at wire_cap=3e-16``. The DTC and the sampler are the pair that parasitics move most. The DTC's fine span and INL set the fractional spur, and the sampler's offset sets the lock point.

Runs
----

The figures at 0.15 fF come from the clean-clone CI run on commit e660b2a. At 0.3 fF the dtc bench's figures come from the same CI run, which runs it at every corner for rows dtc_range_wire2, dtc_inl_wire2 and dtc_split_wire2. The other benches ran as design runs at tt (``make -j4 -k wire-load-study CORNER=tt_0p70v_25c``, which runs the dco, loop, cycles and model_any benches, the first three on commit c882fb6 and model_any on 2a7c8cc), and the model bench ran at ss and ff (``signoff sim signoff/sesdtc.toml model --corner C --at wire_cap=3e-16`` on 2a7c8cc, the target FCW alone, as CI now runs it for row spur_wire2). Everything is on the schematic netlists, and the model figures are the loop model on block parameters measured at the doubled load. The dco and loop benches ran at ss and ff with doubled loads as well (``make wire2-dco wire2-loop CORNER=C`` on 2a7c8cc), and the cycles bench at ss (on abe6d3f); the cycles bench at ff with doubled loads was stopped before it finished, to keep the machine quiet for CI, and has no figures. Every cycles and loop figure here predates the output chain's skew and the 30 fF on ckout of 4fddfe8. The figures of the power bench and the mismatch bench are at 0.15 fF only.

The model bench at doubled loads first failed at tt, because a decision 0.3 ps from the sampler's offset reached q 1.5 DCO periods after its fref_d edge, where the bench read it. The bench now reads q just before the next test's fref_d edge (Design failures, The sampler's slow decision at doubled wire loads).

Margins
-------

The margin is the distance from the figure to its nearest bound, and a margin that doubled loads cut by more than half is marked.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - 0.15 fF
     - 0.3 fF
     - Change
     - Margin at 0.15 fF
     - Margin at 0.3 fF
   * - dco_low
     - at most 5.0 GHz
     - tt
     - 3.233 GHz
     - 3.232 GHz
     - -0.001 GHz
     - 1.767 GHz
     - 1.768 GHz
   * -
     - 
     - ss
     - 2.100 GHz
     - 2.100 GHz
     - -0.000 GHz
     - 2.900 GHz
     - 2.900 GHz
   * -
     - 
     - ff
     - 4.838 GHz
     - 4.836 GHz
     - -0.001 GHz
     - 0.162 GHz
     - 0.164 GHz
   * - dco_high
     - at least 6.0 GHz
     - tt
     - 8.480 GHz
     - 8.457 GHz
     - -0.023 GHz
     - 2.480 GHz
     - 2.457 GHz
   * -
     - 
     - ss
     - 6.398 GHz
     - 6.379 GHz
     - -0.019 GHz
     - 0.398 GHz
     - 0.379 GHz
   * -
     - 
     - ff
     - 10.755 GHz
     - 10.731 GHz
     - -0.024 GHz
     - 4.755 GHz
     - 4.731 GHz
   * - dco_overlap
     - at least 10%
     - tt
     - 92.44%
     - 91.89%
     - -0.55%
     - 82.44%
     - 81.89%
   * -
     - 
     - ss
     - 86.47%
     - 86.43%
     - -0.04%
     - 76.47%
     - 76.43%
   * -
     - 
     - ff
     - 93.93%
     - 93.29%
     - -0.64%
     - 83.93%
     - 83.29%
   * - dco_oxide
     - at most 1.1
     - tt
     - 1.0565
     - 1.0718
     - +0.0153
     - 0.0435
     - 0.0282
   * -
     - 
     - ss
     - 1.0467
     - 1.0480
     - +0.0013
     - 0.0533
     - 0.0520
   * -
     - 
     - ff
     - 1.0728
     - 1.0657
     - -0.0071
     - 0.0272
     - 0.0343
   * - dtc_range
     - at least 240 ps
     - tt
     - 399.4 ps
     - 494.8 ps
     - +95.4 ps
     - 159.4 ps
     - 254.8 ps
   * -
     - 
     - ss
     - 561.0 ps
     - 702.7 ps
     - +141.7 ps
     - 321.0 ps
     - 462.7 ps
   * -
     - 
     - ff
     - 291.3 ps
     - 354.9 ps
     - +63.7 ps
     - 51.3 ps
     - 114.9 ps
   * - dtc_inl
     - at most 1.0 ps
     - tt
     - 0.821 ps
     - 1.419 ps
     - +0.598 ps
     - 0.179 ps
     - -0.419 ps (more than half lost)
   * -
     - 
     - ss
     - 1.426 ps
     - 1.937 ps
     - +0.511 ps
     - -0.426 ps
     - -0.937 ps
   * -
     - 
     - ff
     - 0.615 ps
     - 1.080 ps
     - +0.465 ps
     - 0.385 ps
     - -0.080 ps (more than half lost)
   * - dtc_split
     - at most 0.1 ps
     - tt
     - 0.110 ps
     - 0.095 ps
     - -0.015 ps
     - -0.010 ps
     - 0.005 ps
   * -
     - 
     - ss
     - 0.028 ps
     - 0.022 ps
     - -0.006 ps
     - 0.072 ps
     - 0.078 ps
   * -
     - 
     - ff
     - 0.185 ps
     - 0.165 ps
     - -0.020 ps
     - -0.085 ps
     - -0.065 ps
   * - dtc_fine_span
     - 1 within 2%
     - tt
     - 1.0175
     - 0.9341
     - -0.0834
     - 0.0025
     - -0.0459 (more than half lost)
   * -
     - 
     - ss
     - 1.0283
     - 0.9429
     - -0.0854
     - -0.0083
     - -0.0371
   * -
     - 
     - ff
     - 1.0359
     - 0.9392
     - -0.0967
     - -0.0159
     - -0.0408
   * - sampler offset (model bench's search)
     - 2 ps either way
     - tt
     - -1.455 ps
     - -2.036 ps
     - -0.581 ps
     - 0.545 ps
     - -0.036 ps (more than half lost)
   * -
     - 
     - ss
     - -1.072 ps
     - -3.174 ps
     - -2.102 ps
     - 0.928 ps
     - -1.174 ps (more than half lost)
   * -
     - 
     - ff
     - -1.550 ps
     - -1.975 ps
     - -0.425 ps
     - 0.450 ps
     - 0.025 ps (more than half lost)
   * - spur
     - at most -35 dBc
     - tt
     - -55.50 dBc
     - -55.90 dBc
     - -0.40 dBc
     - 20.50 dBc
     - 20.90 dBc
   * -
     - 
     - ss
     - -56.36 dBc
     - -53.55 dBc
     - +2.81 dBc
     - 21.36 dBc
     - 18.55 dBc
   * -
     - 
     - ff
     - -58.22 dBc
     - -57.57 dBc
     - +0.65 dBc
     - 23.22 dBc
     - 22.57 dBc
   * - jitter (worst of the four FCWs)
     - at most 5 ps
     - tt
     - 0.652 ps
     - 0.640 ps
     - -0.012 ps
     - 4.348 ps
     - 4.360 ps
   * - bandwidth
     - 2.0 to 4.5 MHz
     - tt
     - 3.272 MHz
     - 3.061 MHz
     - -0.211 MHz
     - 1.228 MHz
     - 1.061 MHz
   * -
     - 
     - ss
     - 2.882 MHz
     - 4.210 MHz
     - +1.328 MHz
     - 0.882 MHz
     - 0.290 MHz (more than half lost)
   * -
     - 
     - ff
     - 2.682 MHz
     - 2.765 MHz
     - +0.083 MHz
     - 0.682 MHz
     - 0.765 MHz
   * - bandwidth_fcw (nearest a bound)
     - 2.0 to 4.5 MHz
     - tt
     - 3.764 MHz
     - 3.017 MHz
     - -0.747 MHz
     - 0.736 MHz
     - 1.017 MHz
   * - bandwidth_dco_noise (nearest a bound)
     - 2.0 to 4.5 MHz
     - tt
     - 4.020 MHz
     - 2.644 MHz
     - -1.376 MHz
     - 0.480 MHz
     - 0.644 MHz
   * - spur_fcw (worst)
     - at most -35 dBc
     - tt
     - -53.10 dBc
     - -44.98 dBc
     - +8.12 dBc
     - 18.10 dBc
     - 9.98 dBc
   * - lock
     - at most 10 ps
     - tt
     - 2.695 ps
     - 3.644 ps
     - +0.949 ps
     - 7.305 ps
     - 6.356 ps
   * -
     - 
     - ss
     - 4.387 ps
     - 4.757 ps
     - +0.370 ps
     - 5.613 ps
     - 5.243 ps
   * -
     - 
     - ff
     - 5.022 ps
     - 4.717 ps
     - -0.305 ps
     - 4.978 ps
     - 5.283 ps
   * - step_match
     - at most 20%
     - tt
     - 8.00%
     - 4.00%
     - -4.00%
     - 12.00%
     - 16.00%
   * -
     - 
     - ss
     - 7.69%
     - 14.81%
     - +7.12%
     - 12.31%
     - 5.19% (more than half lost)
   * -
     - 
     - ff
     - 7.69%
     - 11.11%
     - +3.42%
     - 12.31%
     - 8.89%
   * - track_count
     - 0
     - tt
     - 0
     - 0
     - +0
     - 0
     - 0
   * -
     - 
     - ss
     - 0
     - 0
     - +0
     - 0
     - 0
   * - track_sign
     - 0
     - tt
     - 0
     - 0
     - +0
     - 0
     - 0
   * - lor
     - at most 4 cycles
     - tt
     - 2.796 cycles
     - 2.807 cycles
     - +0.011 cycles
     - 1.204 cycles
     - 1.193 cycles
   * -
     - 
     - ss
     - 2.818 cycles
     - 2.785 cycles
     - -0.033 cycles
     - 1.182 cycles
     - 1.215 cycles
   * - min_pulse
     - at least 40%
     - tt
     - 43.28%
     - 43.11%
     - -0.17%
     - 3.28%
     - 3.11%
   * -
     - 
     - ss
     - 40.76%
     - 38.34%
     - -2.42%
     - 0.76%
     - -1.66% (more than half lost)

Where the margin goes
---------------------

The margins that fall by more than half sit in the DTC's fine stage and the sampler, and at ss in the closed loop's step response and the cycles bench's starts.

The DTC's 16 fine steps span 0.93 to 0.94 of a coarse tap at every corner with doubled loads, against 1.02 to 1.04 at 0.15 fF. A tap is two inverters with a wire load on each of their two nodes, so the doubled load slows it by about a quarter (12.5 to 15.5 ps at tt). A fine step is a load unit switched onto the fine node, and the unit's own wire loads are a smaller share of what it adds, so the span grows by only about 14%. The INL over the codes the loop uses follows the mismatch between fine span and tap at every tap boundary, and rises from 0.82 to 1.42 ps at tt. The spur at FCW 21+1/256 hardly moves (-55.5 to -55.9 dBc at tt, -56.4 to -53.6 dBc at ss), but near the ends of the FCW range, where the LMS has only its stated calibration time, the spur at tt falls from -53.1 to -45.0 dBc, 10 dB inside -35 dBc and 5 dB inside the -40 dBc stretch. The fix that follows is a unit whose added load carries the same share of wire as a tap node, for example with a wire load of its own sized in step with the tap's, so the ratio holds at both loads. It has not been made yet.

The sampler's decision point, searched by the model bench, moves from -1.46 to -2.04 ps at tt and from -1.07 to -3.17 ps at ss, past its own 2 ps budget at both, and its metastable window at ss widens from 0.77 to 2.06 ps. The StrongARM's internal nodes and the retiming path carry wire loads of their own, and slower regeneration shows first at the slow corner. The bandwidth row reads the sampler's gain as sqrt(2/pi)/sigma_e, which leaves the metastable window out, so at ss with doubled loads it prints 4.21 MHz (0.29 MHz inside 4.5) while the loop's own gain is lower: the model gives 2.84 MHz with the window counted, and the bandwidth control's estimator over the same run gives 2.93 MHz, since the trim measures the loop gain whatever the sampler does. The sampler has not been hardened yet either.

At ss the cycles bench with doubled loads misses twice. Its shortest pulse is 38.34% of the period, under the 40% of min_pulse, because the ring's own duty cycle reached ckout unchanged before the skewed output chain; the skewed chain's duty cycle at doubled loads is 50.31% at ss on the DCO-and-buffer deck (Output buffer), and the cycles bench has not been rerun on it. And it printed no sign_errors, because the late start left its side of the decision point (to within 1 ps) at cycle 14, so track_sign gave no value there. Its correction was right (+3.78 ps over 8 cycles against a common drift of -1.19 ps), but the bench's starts do not stay apart at ss with doubled loads, and the step_match margin at ss falls from 12.3 to 5.2 points (14.81%).

The DCO, the counter, the loop's lock and its correction on transistors hardly move at tt. The band overlap shrinks by half a point, the largest oxide voltage rises from 1.057 to 1.072 times the supply, lock_error_ps rises from 2.70 to 3.64 ps, and the cycles bench's count, sign, loss-of-reference and shortest-pulse figures stay as they were. The DTC range grows with the loads at every corner (291 to 355 ps at ff).

CPU
---

At tt with doubled loads the dco bench took 12.0 CPU-minutes of ngspice, the loop bench 21.7, the cycles bench 29.2 and model_any 13.6 (its ngspice runs), with other runs sharing the machine. At ss and ff the dco bench took 13.9 and 10.8, the loop bench 22.9 and 24.8, and the cycles bench 27.5 at ss. The model bench with the target FCW alone took 11.0 and 10.2 CPU-minutes of ngspice at ss and ff.
