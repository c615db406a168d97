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

Measuring 300 codes one per cycle would cost far more than the bench may
spend, so the bench uses the line's own structure. Every tap node carries the
edge in every cycle, so one cycle gives the arrival at all 32 taps. The delay
of coarse c and fine f is the arrival at tap c, plus the path of fine f
through the tree and the fine stage from tap 0, plus a small change of the
tree's path for each coarse bit that is set. The bench runs two transients:

#. Code 0 alone, whose delay scales the cycle lengths of the second run to
   the corner.
#. Codes 0 to 15 (the 16 paths from tap 0), then 16, 32, 64, 128 and 256 (each
   coarse bit alone), three check codes spread over the rest, and a step back
   to 0.

Each cycle is high for the expected delay of its code and low for that of the
next code, each with a margin, in whole steps of half the ckv period. Every
source corner then falls on the same grid, and the time steps sit the same way
around every reference edge. With arbitrary edge times, single delays moved
by up to 0.3 ps at 2 ps steps.

The delay of every code from 0 to ceil(200 ps / LSB) + 16 is then the sum of
its parts, with the arrivals averaged over the cycles. The bench fits a
straight line through codes 0 to ceil(K), with K = 200 ps over the fitted
gain, and reports the INL against that line. The check codes and the second
code 0 are measured directly and must agree with the sum of their parts. The
range is the sum of the parts of code 511 less those of code 0.

The maximum time step is ``MAX_STEP`` in ``benches/dtcchar.py``, 2 ps, and
the log prints it with the CPU time of the run. The table of delays and INL
is left in ``dtc_inl.csv`` in the run folder.

================  ==========================================================
Figure            Meaning
================  ==========================================================
delay0_ps         delay of the rising edge at code 0, fref pin to fref_d
range_ps          delay of code 511 less that of code 0, from their parts
lsb_ps            gain of the best-fit line over codes 0 to ceil(K)
k_codes           K = 200 ps / lsb_ps
inl_pp_ps         peak-to-peak residual from that line over codes 0 to ceil(K)
fine_span_ratio   16 fine steps over a tap, the one farthest from 1 among the
                  taps of codes 0 to ceil(K)
tap_ps            smallest of those taps
split_error_ps    largest miss of a measured code against the sum of its
                  parts, and of the two delays of code 0 against each other
line_spread_ps    largest change of one tap's arrival over the cycles
glitches          fref_d edges after the warm-up beyond one rise and one fall
                  a cycle, plus low phases in which fref_d rises above 10% of
                  vdd without reaching vdd/2; the run fails on any
================  ==========================================================

Results
-------

Figures from ``signoff sim build/dtc/sesdtc.toml dtc --corner NAME --at
wire_cap=W``, a copy of the project's configuration with the dtc bench as a
command bench, at a 2 ps maximum step. They are schematic figures, the DTC's
477 transistors with the sampler as its load. The project's rows dtc_inl and
dtc_inl_wire2 hold inl_pp_ps to 1.0 ps.

================  ============  ==============  ==============
Figure            tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
================  ============  ==============  ==============
delay0_ps         170.0         237.9           123.0
range_ps          399.8         561.3           291.6
lsb_ps            0.783         1.098           0.570
k_codes           255.6         182.2           350.8
inl_pp_ps         0.92          1.37            1.33
fine_span_ratio   1.018         1.030           1.026
tap_ps            12.47         17.52           9.06
split_error_ps    0.18          0.11            0.47
line_spread_ps    0.12          0.08            0.24
glitches          0             0               0
CPU time          293 s         341 s           283 s
================  ============  ==============  ==============

With doubled wire loads (wire_cap = 3e-16):

================  ============  ==============  ==============
Figure            tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
================  ============  ==============  ==============
delay0_ps         207.1         291.9           147.8
range_ps          494.8         703.0           356.1
lsb_ps            0.971         1.378           0.697
k_codes           206.0         145.1           286.8
inl_pp_ps         1.54          1.92            1.65
fine_span_ratio   0.930         0.943           0.950
tap_ps            15.50         22.01           11.09
split_error_ps    0.14          0.01            0.37
line_spread_ps    0.14          0.08            0.06
glitches          0             0               0
CPU time          361 s         403 s           314 s
================  ============  ==============  ==============

The range holds 240 ps at every corner, 21% above it at the fast corner, and
grows by about 23% when the wire loads double. The LSB is 1.1 ps at the slow
corner, above the 0.8 ps the plan asks for, as it was before. The taps are
uniform to within 0.1 ps, and the coarse codes alone (fine 0) lie
within 0.3 ps of a straight line at the typical and slow corners. The fine
span tracks one tap within 3% at every corner at nominal wire loads, but
falls by 7 to 9% of a tap when they double. A unit carries a 4-fin gate and
its switch's channel where a tap node has a 2-fin and a 1-fin gate, so a wire
load is a smaller share of a unit than of a tap node.

The INL meets 1.0 ps only at the typical corner with nominal wire loads. At the slow corner the fine
stage sets it. Its steps grow by about 25% from the first to the last code of
a group of 16, and the single unit of bit 0 on the middle node weighs about
25% more than the units of bit 1 on f1 and f3, so the INL repeats a 1.3 ps
pattern in every group of 16 codes. At the fast corner the unit of bit 0
weighs 30% less than the mean instead, and the odd coarse codes are 0.4 ps
slower than the even ones. This goes with the first level of the select
tree, whose two inputs are one tap apart, and its cause is not found yet. It
does not add up with the
other coarse bits (split_error_ps is 0.47 ps, at code 187), so the INL at the
fast corner is known only to about 0.5 ps. Sizing the control lines by the
number of units they switch changed the INL by less than 0.05 ps. With the
wire loads doubled, the short fine span adds a step back at every 16th code,
and the INL is 1.5 to 1.9 ps.

The same bench at a 1 ps maximum step, the step the project found converged,
gives at the typical corner inl_pp_ps 0.99, fine_span_ratio 1.033, lsb_ps
0.779, split_error_ps 0.01 and line_spread_ps 0.05, for 483 s of CPU (run by
hand with the bench's code and MAX_STEP at 1 ps, on the netlists of the
signoff run). So the INL moves by 0.07 ps between the two steps, and most of
the split error at 2 ps is the step's own.

Each run at 2 ps costs about 5 to 7 minutes of CPU on a loaded machine, of
which the code 0 run is 45 s, and about twice that at 1 ps. That is above the
4 minutes a run that the CI budget allows.

Characterisation module
-----------------------

``benches/dtcchar.py`` measures the delay of any list of codes in one
transient, with the sampler as the load. ``measure`` runs a list of up to 24
codes directly, one a cycle, and a longer list as tap arrivals and paths as
the bench does. It fails when a check code misses the sum of its parts by
more than 0.5 ps. A fixed ``period`` gives equal cycles at 50% duty, as the
loop runs them. It raises when ngspice fails or stops early, when the number
or order of fref_d edges is wrong, and on any glitch. ``fit_gain`` and ``inl``
give the best-fit line and the residuals. Codes 0 to 300 cost about 4 to 6
minutes of CPU at a 2 ps step, the second run of the bench.
