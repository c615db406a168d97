Digital-to-time converter (dtc)
===============================

The DTC delays the reference fref by a 9-bit code and gives fref_d to the
sampler. The rising edge is the timing edge. The five upper bits pick one of 32
taps on an inverter line, and the four lower bits switch load units in a fine
stage behind the taps, so one code is about a sixteenth of a tap. The loop
asks for code = K (1 - frac(R_R)) with K = T_V / LSB, so it uses codes 0 to
ceil(K), 0 to 256 at the typical corner and 5.0 GHz.

Ports
-----

============  =========  ===========================================================
Port          Direction  Description
============  =========  ===========================================================
vdd           supply     0.7 V
vss           supply     ground
fref          input      250 MHz reference, 50% duty
code0..code8  input      delay code, code0 the LSB; each bit sees one inverter
fref_d        output     delayed reference, drives the sampler's fref_d input
============  =========  ===========================================================

Operation
---------

fref enters a line of 33 taps, each a pair of 2-fin inverters. The first tap
(the lead tap) gives the node t0 the same edge as every later tap node, and a
tail tap after t31 gives t31 the same load as the others. Both edges of fref
run down the whole line in every cycle, whatever the code.

Every tap node t0 to t31 drives a 1-fin inverter into the select tree. The
tree is 31 transmission-gate 2:1 muxes in five levels, with inverters after
levels 1, 3 and 4, and code bit 4+k switches level k. Every path through the
tree passes the same devices with the same loads, so the tree adds the same
delay to every coarse code, and the coarse steps are as uniform as the taps
are. The buffers keep the switch states off the line. Without them, half the
tap nodes would carry an extra mux node depending on each select bit.

The tree output c drives the fine stage, a pre-driver and five 14-fin
inverters in a chain. Each of their output nodes f0, f1, f2, f3 and f carries
three load units. A unit is a tap node's load (a 4-fin inverter gate, the
junctions of its switch and one wire load) behind a 2-fin transmission gate,
held at vss by a 1-fin NMOS while it is off. Code bit k switches 2^k units,
placed symmetrically about the middle node:

=====  ==============================
Node   Units
=====  ==============================
f0     one of bit 2, two of bit 3
f1     one each of bits 1, 2 and 3
f2     one of bit 0, two of bit 3
f3     one each of bits 1, 2 and 3
f      one of bit 2, two of bit 3
=====  ==============================

f drives a 14-fin inverter, which loads it as the other fine nodes are
loaded, and then the output gate.

fref_d can rise only while fref is high, so a code change in the low phase
never reaches the output, even while the falling edge is still in the line.
The falling edge of fref_d follows the falling edge of fref after the gate
delay, whatever the code.

The loop changes the code about 0.3 ns after the falling edge of fref. The
newly selected tap must have passed the falling edge before the next rising
edge reaches the gate, or c is still high when fref rises and fref_d shows a
short pulse. The low phase must therefore be longer than the delay of the next
code. In the loop it is 2 ns against at most about 1 ns at the slow corner
with doubled wire loads, and the testbench sizes each low phase for this.

Fine stage
~~~~~~~~~~

A switched load adds delay in proportion to its charge over the driver's
current, while a tap's delay also depends on its edges. The fine span tracks
one tap over corners and wire loads only when the units are made of what a
tap node is made of and the loaded nodes switch with edges close to a tap
node's. A driver of about eight tap inverters with one tap node's load as a
unit gives a sixteenth of a tap a unit. Spreading the 15 units over five
nodes keeps each node's edge within about twice a tap node's edge.

We first put all 15 units on one node. In scratch runs of a short line with
the fine stage behind it, 16 fine steps were then 4.5 to 6% more of a tap at
the slow corner than at the fast one, whatever the switch width or the unit's
gate size, and 2 to 4% less with doubled wire loads. About 40% of the span
came from the slow edge of the loaded node in the next inverter. With the
units on three nodes, the same runs gave 0.984 of a tap at the slow corner and
0.982 at the fast one. In the cell, three nodes of five units still bent the
fine steps upwards, by about 0.5 ps over 16 codes, and a unit weighed about
30% more on the first node than on the last. Five nodes of three units keep
the steps straighter, and every bit is placed symmetrically about the middle
node to even out the weights. The results below show what is left.

Sizing
------

All devices are 20 nm long and rvt, with whole fins. There are 477
transistors.

==================================  ============  ==================================================
Devices                             Fins          Reason
==================================  ============  ==================================================
tap inverters (66)                  2             tap of about 12.5 ps at typical and 9.1 ps at
                                                  the fast corner, above the 7.75 ps floor
tap buffers (32)                    1             one gate on each tap node
mux transmission gates (62)         1             light load on the buffers
tree inverters (11)                 2
select inverters (10)               4             hold the select lines still
fine pre-driver                     8
fine drivers (5) and f load         14            about eight tap inverters
unit switches (15)                  2             low series resistance against the unit
unit clamps (15)                    1             hold an off unit at vss
unit loads (15)                     4             a tap node's gate load
fine code inverters                 2, 4, 8, 16   two fins for each unit switched
output gate                         2             fo next to the output, since it arrives last
output inverters                    2, 5          drive the sampler's fref_d input
==================================  ============  ==================================================

Every tap device is one instance. The plan calls for tap devices split into
parallel instances so that threshold mismatch averages out, which is left for
the mismatch work.

Testbench
---------

The testbench (``dtc``) is a command bench, ``benches/dtc_inl.py``. It drives
fref through two kit inverters and each code bit through 200 ohm with 20 ps
edges. fref_d drives the sampler itself, and q and ckr carry 1 fF each, the
logic bridge. The sampler's ckv and ckvb come from complementary 5.43 GHz
edges through 4-fin kit inverters. They run in the low phases of fref and
hold still while fref is high. With free-running edges the phase of ckv at
the fref_d edge, and with it the sampler's load, would change from code to
code, which the loop in lock never sees, because there ckv always crosses
with fref_d. Holding them still gives every code the same load. The supply ramps up over 100 ps and the run starts
without an operating point, because ngspice does not find one for the line at
the fast corner.

Measuring 512 codes one per cycle would cost far more than the bench may
spend, so the bench uses the cell's own structure. Every tap node carries the
edge in every cycle, so one cycle gives the arrival at all 32 taps. The output
p of the fine stage's pre-driver, the last node before the fine loads, splits
the delay of a code in two: the coarse part, from fref through the line, the
tree and the pre-driver to p, and the fine path, from p through the fine
stage to fref_d. The bench runs two transients:

#. Code 0 alone, whose delay scales the cycle lengths of the second run to
   the corner.
#. One code on every tap, fine code f on taps f and 31 - f (codes 0, 17, 34
   and so on to 255, then 271, 286 and so on to 496), then code 15, code 0
   again and code 511.

Codes 0 and 511 are simulated directly in the second run, and the range is
the difference of their delays. Every tap's coarse part is measured, and every
fine path on two taps whose lower four coarse bits are complements, so the two
edges take different paths through every level of the tree but the last.
Code 511 comes last, because the run ends soon after the last rising edge and
only the longest code lets the edge reach every tap before then.

Each cycle is high for the expected delay of its code and low for that of the
next code, each with a margin, in whole steps of half the ckv period. Every
source corner then falls on the same grid, and the time steps sit the same way
around every reference edge. With arbitrary edge times, single delays moved
by up to 0.3 ps at 2 ps steps.

The table gives every code the coarse part of its tap plus the fine path of
its fine code, each averaged over the cycles that measured it. For example,
code 37 is the coarse part of tap 2 (from code 34) plus the fine path of fine
5 (the mean of codes 85 and 421). The bench fits a straight line through codes
0 to ceil(K) of this table, with K = 200 ps over the fitted gain, and reports
the INL against that line. The model bench builds its table of the DTC the
same way.

Every cycle is also checked against its own code rebuilt from the other
cycles. The fine path then comes from the same fine code on the other tap, and
the coarse part from the other cycles on the same tap where there are any
(codes 0, 15 and 0 on tap 0, codes 496 and 511 on tap 31). split_error_ps is
the largest miss over the 35 cycles. A table entry is an average of two taps,
so at a code that was not simulated it is off by about as much as one tap's
fine path is off from another's, which is what the check measures. The coarse
part of taps 1 to 30 is measured once and is exact for the code that measured
it. Codes 15 and 511 check that the coarse part does not move with the fine
code, and code 15 also follows the long code 496.

The maximum time step is ``MAX_STEP`` in ``benches/dtcchar.py``, 2 ps, and
the log prints it with the CPU time of the run and the code of the largest
split error. The table of delays and INL is left in ``dtc_inl.csv`` in the
run folder.

================  ==========================================================
Figure            Meaning
================  ==========================================================
delay0_ps         delay of the rising edge at code 0, fref pin to fref_d
range_ps          delay of code 511 less that of code 0, both simulated
lsb_ps            gain of the best-fit line over codes 0 to ceil(K)
k_codes           K = 200 ps / lsb_ps
inl_pp_ps         peak-to-peak residual from that line over codes 0 to ceil(K)
fine_span_ratio   16 fine steps over a tap, the one farthest from 1 among the
                  taps of codes 0 to ceil(K)
tap_ps            smallest of those taps
split_error_ps    largest miss of a cycle against its code rebuilt from the
                  other cycles, at most 0.1 ps (row dtc_split)
line_spread_ps    largest change of one tap's arrival over the cycles
glitches          fref_d edges after the warm-up beyond one rise and one fall
                  a cycle, plus low phases in which fref_d rises above 10% of
                  vdd without reaching vdd/2; the run fails on any
================  ==========================================================

Results
-------

Figures from ``signoff sim signoff/sesdtc.toml dtc --corner NAME`` on
commit b617def, at a 2 ps maximum step. Each run covers nominal and doubled
wire loads (wire_cap = 3e-16). They are schematic figures, the DTC's 477
transistors with the sampler as its load. The project's rows hold range_ps to
at least 240 ps, inl_pp_ps to 1.0 ps and split_error_ps to 0.1 ps at both wire
loads.

================  ============  ==============  ==============
Figure            tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
================  ============  ==============  ==============
delay0_ps         170.0         237.9           123.0
range_ps          399.4         561.0           291.3
lsb_ps            0.782         1.098           0.569
k_codes           255.9         182.1           351.2
inl_pp_ps         0.82          1.43            0.62
fine_span_ratio   1.018         1.028           1.036
tap_ps            12.48         17.54           9.07
split_error_ps    0.110         0.028           0.185
line_spread_ps    0.15          0.12            0.22
glitches          0             0               0
CPU time          395 s         696 s           479 s
================  ============  ==============  ==============

With doubled wire loads (wire_cap = 3e-16):

================  ============  ==============  ==============
Figure            tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
================  ============  ==============  ==============
delay0_ps         207.1         291.9           147.8
range_ps          494.8         702.7           354.9
lsb_ps            0.971         1.379           0.696
k_codes           206.1         145.1           287.4
inl_pp_ps         1.42          1.94            1.08
fine_span_ratio   0.934         0.943           0.939
tap_ps            15.51         22.02           11.10
split_error_ps    0.095         0.022           0.165
line_spread_ps    0.13          0.09            0.07
glitches          0             0               0
CPU time          443 s         782 s           536 s
================  ============  ==============  ==============

The range holds 240 ps at every corner, 21% above it at the fast corner, and
grows by about 23% when the wire loads double. The LSB is 1.1 ps at the slow
corner, above the 0.8 ps the plan asks for, as it was before. The coarse parts
of the 32 taps lie within 0.17 ps peak to peak of a straight line at every
corner. The fine span tracks one tap within 4% at every corner at nominal
wire loads, but falls by 6 to 7% of a tap when they double. A unit carries a
4-fin gate and its switch's channel where a tap node has a 2-fin and a 1-fin
gate, so a wire load is a smaller share of a unit than of a tap node.

The INL meets 1.0 ps at nominal wire loads at the typical and fast corners.
At the fast corner it was 1.33 ps with the earlier table, which took the fine
paths from tap 0 and gave every odd tap the change that code 16 alone showed.
At this step the path from tap 1 to fref_d at code 16 is 0.39 ps longer than
the path from tap 0 at code 0, nearly all of it in the fine stage (a scratch
run at ff of the bench's deck on commit c0b0689 with codes 0 to 15, 16, 32,
64, 128, 256 and a code on every tap, schematic), so every odd coarse code
looked 0.4 ps slow. With every tap's coarse part measured, the odd and even
taps differ by 0.02 ps or less at every corner. At the slow corner the fine
stage sets the INL, as before. The unit of bit 0 weighs about 27% more than
half of bit 1, and the steps grow by about 35% along each group of 16, so the
INL repeats a pattern of about 1.4 ps in every group. With the wire loads
doubled, the short fine span adds a step back at every 16th code, and the INL
is 1.1 to 1.9 ps.

The split error meets 0.1 ps at the slow corner and at the typical corner
with doubled wire loads. It misses at the typical corner with nominal wire
loads (0.110 ps) and at the fast corner (0.185 and 0.165 ps). What limits it
is how the fine path of one fine code moves from tap to tap at a 2 ps step. At
the fast corner the same fine code differs by up to 0.2 ps between its two
taps, while codes that share the fine code and the lower four coarse bits
(such as 255 and 511) agree within 0.02 ps. At the slow corner, whose edges
are the slowest against the fixed step, the same check gives 0.02 to 0.03 ps.
Moving the split from the tree output c to the pre-driver output p changed the
split error at the fast corner by less than 0.015 ps, so the spread does not
come from the edge that each path through the tree leaves at c. A table entry
at a code that was not simulated is off by about as much as the check shows,
so the table is known to about 0.2 ps at the fast corner.

The same bench at a 1 ps maximum step gives at the fast corner split_error_ps
0.048, inl_pp_ps 0.68, range_ps 288.8 and line_spread_ps 0.05, for 780 s of
CPU (run by hand with a scratch copy of the configuration whose bench sets
MAX_STEP to 1 ps, on commit b617def, nominal wire loads). So most of the split
error at 2 ps is the step's own, and the table meets 0.1 ps at the fast corner
only at the smaller step, which costs about 1.6 times as much.

Each run costs 6.6 to 13 minutes of CPU on the shared machine (the CPU time
above), of which the code 0 run is 42 to 53 s. That is above the 4 minutes a
run that the CI budget allows.

Characterisation module
-----------------------

``benches/dtcchar.py`` measures the delay of any list of codes in one
transient, with the sampler as the load. ``measure`` runs a list of up to 24
codes directly, one a cycle, and takes a longer list from the table that the
bench builds. It fails when a cycle misses its code rebuilt from the other
cycles by more than 0.5 ps, a guard against a broken table, and the bench's
row holds the same figure to 0.1 ps. A fixed ``period`` gives equal cycles at 50% duty, as the
loop runs them. It raises when ngspice fails or stops early, when the number
or order of fref_d edges is wrong, and on any glitch. ``fit_gain`` and ``inl``
give the best-fit line and the residuals. The table costs 6 to 12 minutes of
CPU at a 2 ps step, the second run of the bench.
