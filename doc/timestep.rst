.. Written by python3 benches/timestep.py --doc doc/timestep.rst build/step/tt build/step/ss

Maximum time step
=================

The kit's BSIM-CMG model gives ngspice no truncation error, so the maximum time step alone sets both accuracy and cost. We halve the step and rerun the DCO, DTC and sampler measurements at each value, on transistors (schematic netlists). A step counts as converged for a figure when it and every further halving move that figure by less than a tenth of its budget. Every part runs at 4, 2, 1 and 0.5 ps, and a part whose last halving still moves one of its figures too much is halved again, down to 0.125 ps.

The DCO band is the one nearest 5.5 GHz at fine code 2048, found by a binary search with the DCO characterisation's own coarse timing. At each step one run then holds fine codes 1536, 2048 and 2560 in turn with the dco bench's coarse windows. The frequency is taken at 2048, and K_fine is the frequency difference of the outer two codes over 1024 codes. The DTC runs every 16th code from 0 to 304 and a few codes inside taps in one transient. Its LSB is the best-fit gain over those codes, and its INL is the peak-to-peak residual from that line. The sampler offset comes from the sampler bench's own deck (a bisection of the fref_d timing against ckv) with every transient at the step under test.

==============  ============================  =======
Figure          Budget                        Tenth
==============  ============================  =======
DCO frequency   half a band step, 0.65% of f  0.065%
K_fine          4%                            0.4%
DTC LSB         the 0.5 to 0.8 ps window      0.03 ps
DTC INL         1.0 ps                        0.1 ps
Sampler offset  2 ps                          0.2 ps
==============  ============================  =======

The step for every bench and the loop is 1 ps, the largest converged for every figure at each corner in this file. CPU time scales inversely with the step. The transistor loop took 1.1 s of CPU a DCO cycle at 3.6 ps, so at 1 ps it would take about 4.0 s a DCO cycle, or 88 s a reference cycle at FCW 22.125. These loop figures are scaled from that run, not simulated at the new step.

tt_0p70v_25c, wire_cap 1.5e-16 F
--------------------------------

The DCO figures are at band 81, the band nearest 5.5 GHz at fine code 2048. The DTC figures come from 25 codes at a 2.4 ns reference period. Every figure here comes from one run of the timestep bench (signoff sim, bench timestep, --corner tt_0p70v_25c) in build/step/tt/spec/timestep/tt_0p70v_25c.

==============================================  =======  ======  =======  =======
Figure (unit)                                   4 ps     2 ps    1 ps     0.5 ps
==============================================  =======  ======  =======  =======
DCO frequency at the centre code (GHz)          5.5094   5.5162  5.5179   5.5184
Fine gain K_fine (kHz)                          41.353   41.443  41.478   41.488
DTC LSB (best-fit gain) (ps)                    0.73647  failed  0.71733  0.71634
DTC INL after best-fit gain, peak to peak (ps)  0.74496  failed  0.64248  0.65112
Sampler offset (ps)                             -0.144   -0.059  0.002    0.0115
CPU time, dco (s)                               16       31      65       123
CPU time, dtc (s)                               116      94      466      930
CPU time, sampler (s)                           48       84      147      281
==============================================  =======  ======  =======  =======

Each change is taken from the next larger step to the step of its column, and * marks a change of a tenth of the budget or more.

==============================================  ===============  =======  ======  ========  =================
Change (unit)                                   Tenth of budget  2 ps     1 ps    0.5 ps    Converged at (ps)
==============================================  ===============  =======  ======  ========  =================
DCO frequency at the centre code (%)            0.065            0.123 *  0.0311  0.00782   2
Fine gain K_fine (%)                            0.4              0.216    0.0862  0.024     4
DTC LSB (best-fit gain) (ps)                    0.03             n/a      n/a     0.000988  1
DTC INL after best-fit gain, peak to peak (ps)  0.1              n/a      n/a     0.00864   1
Sampler offset (ps)                             0.2              0.085    0.061   0.0095    4
==============================================  ===============  =======  ======  ========  =================

The dtc run at 2 ps did not finish (dtcchar.sp: ngspice failed (Timestep too small); see build/step/tt/spec/timestep/tt_0p70v_25c/dtc_2ps/dtcchar.log).

This failure, not a change, sets the converged step for DTC LSB (best-fit gain) and DTC INL after best-fit gain, peak to peak.

Every figure is converged at 1 ps at this corner.

The netlists were these (last commit and content hash of each file in spice/):

========  =======  ==========
Cell      Commit   Blob
========  =======  ==========
dco       a5f8d25  3075160fee
dtc       ed19056  1295894567
sampler   ed19056  ca88427e2d
counter   ed19056  b73242f4fb
cgm_bias  a5f8d25  3c73c27c20
outbuf    8fb1740  4e716390fb
========  =======  ==========

ss_0p665v_125c, wire_cap 1.5e-16 F
----------------------------------

The DCO figures are at band 110, the band nearest 5.5 GHz at fine code 2048. The DTC figures come from 25 codes at a 2.4 ns reference period. Every figure here comes from one run of the timestep bench (signoff sim, bench timestep, --corner ss_0p665v_125c) in build/step/ss/spec/timestep/ss_0p665v_125c.

==============================================  =======  ======  =======  =======
Figure (unit)                                   4 ps     2 ps    1 ps     0.5 ps
==============================================  =======  ======  =======  =======
DCO frequency at the centre code (GHz)          5.4787   5.4854  5.4871   5.4875
Fine gain K_fine (kHz)                          43.467   43.626  43.667   43.677
DTC LSB (best-fit gain) (ps)                    1.0256   failed  1.0117   1.0109
DTC INL after best-fit gain, peak to peak (ps)  1.0295   failed  1.043    1.0475
Sampler offset (ps)                             -0.3195  -0.169  -0.1355  -0.1305
CPU time, dco (s)                               22       38      70       138
CPU time, dtc (s)                               132      62      506      971
CPU time, sampler (s)                           59       90      168      317
==============================================  =======  ======  =======  =======

Each change is taken from the next larger step to the step of its column, and * marks a change of a tenth of the budget or more.

==============================================  ===============  =======  ======  ========  =================
Change (unit)                                   Tenth of budget  2 ps     1 ps    0.5 ps    Converged at (ps)
==============================================  ===============  =======  ======  ========  =================
DCO frequency at the centre code (%)            0.065            0.123 *  0.0304  0.00765   2
Fine gain K_fine (%)                            0.4              0.367    0.0933  0.0237    4
DTC LSB (best-fit gain) (ps)                    0.03             n/a      n/a     0.000792  1
DTC INL after best-fit gain, peak to peak (ps)  0.1              n/a      n/a     0.00448   1
Sampler offset (ps)                             0.2              0.15     0.0335  0.005     4
==============================================  ===============  =======  ======  ========  =================

The dtc run at 2 ps did not finish (dtcchar.sp: ngspice failed (Timestep too small); see build/step/ss/spec/timestep/ss_0p665v_125c/dtc_2ps/dtcchar.log).

This failure, not a change, sets the converged step for DTC LSB (best-fit gain) and DTC INL after best-fit gain, peak to peak.

Every figure is converged at 1 ps at this corner.

The netlists were these (last commit and content hash of each file in spice/):

========  =======  ==========
Cell      Commit   Blob
========  =======  ==========
dco       a5f8d25  3075160fee
dtc       ed19056  1295894567
sampler   ed19056  ca88427e2d
counter   ed19056  b73242f4fb
cgm_bias  a5f8d25  3c73c27c20
outbuf    8fb1740  4e716390fb
========  =======  ==========
