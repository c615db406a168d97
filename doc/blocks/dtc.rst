Digital-to-time converter (dtc)
===============================

The DTC delays the reference fref by a 9-bit code and gives fref_d to the
sampler's clock input. The rising edge is the timing edge. Its delay grows by
one LSB (about 0.72 ps at the typical corner) per code, over a range of about
367 ps, which covers the longest delay the loop asks for (one DCO period,
200 ps at 5 GHz) at every corner.

The five upper bits select 0 to 31 coarse taps. A tap is a pair of inverters,
and the taps are grouped into five segments of 1, 2, 4, 8 and 16 taps in
series. Each segment has a 2:1 mux behind it that either passes the segment or
bypasses it, so code bit 4+k adds 2^k taps. The four lower bits switch loads on
one node ahead of the line (the fine stage), in 16 steps whose span equals one
tap. A NOR gate at the end lets fref_d rise only while fref is high.

Ports
-----

============  =========  ===========================================================
Port          Direction  Description
============  =========  ===========================================================
vdd           supply     0.7 V
vss           supply     ground
fref          input      250 MHz reference, 50% duty
code0..code8  input      delay code, code0 the LSB; each bit sees one inverter
fref_d        output     delayed reference, drives the sampler clock input
============  =========  ===========================================================

Operation
---------

The line always carries both edges of fref through every tap, whatever the
code. A mux only chooses which of its two inputs reaches its output, and both
inputs settle to the same level once an edge has passed. The muxes are two
transmission gates followed by an inverter. We first drew them as two
tristate inverters, but the internal node of a disabled tristate floats and
keeps its last level, so the first delay after a code change depended on the
previous code (0.66 ps for a step from 0 to 511). Transmission gates leave no
floating node, and the same test now gives 0.01 ps.

The loop changes the code about 0.3 ns after the falling edge of fref, and the
code has settled at least 1.5 ns before the next rising edge. At that time the
falling edge of a long code may still be inside the 16-tap segment (about
160 ps of it is left at code 511 at the typical corner), so switching a mux can
send a short pulse down the rest of the line. fref_d never shows it, because
the output gate holds fref_d low while fref is low. The line has settled by
the next rising edge, since its longest delay (0.9 ns at the slow corner with
doubled wire loads) is far less than the 2 ns low phase.

The falling edge of fref_d follows the falling edge of fref after the gate
delay, whatever the code. The high time of fref_d is therefore 2 ns less the
code's delay, which the sampler only needs to be long enough to evaluate.

Fine stage
~~~~~~~~~~

The node fine falls on the timing edge. It is driven by one inverter of 6.5
fins and loaded, through 3-fin PMOS switches, by 15 unit nets: code bit k
connects 2^k of them. A unit net is its own wire load plus the junction of its
switch, in about the same mix of wire and device capacitance as a tap node,
so the fine span follows the taps when the corner or the wire loads change.
Because the units are identical, the bit weights are binary by construction.

The first fine stage used NMOS varactors (gate on fine, source and drain on
the code inverter output) with a few unit nets to follow the wire loads. Its
span was 0.99 of a tap at the typical corner but 0.90 at the slow corner and
1.15 at the fast corner, so at the fast corner the delay fell by 0.6 ps from
code 15 to 16. Splitting the varactors between a falling and a rising node
narrowed this only to 0.97 and 1.09, while unit nets alone stayed within 2%
and 5%, so the varactors were dropped.

Segment weights
~~~~~~~~~~~~~~~

When a segment is bypassed, its input drives the mux input as well, and when
it is selected the last tap of the segment drives it. Left alone this made the
short segments up to 1.05 ps shorter than 2^k taps of the 16-tap segment, and
the coarse INL was 3.3 ps. A small NMOS gate load (1.3 to 2.6 fins) on the
first tap node of segments 0 to 3 makes up the difference. An earlier trim
that weakened the first inverter of each segment held only at nominal wire
load, because its delay grows with the wire loads while the difference it
corrects does not. With the gate loads the per-tap delay of the five segments
agrees within 0.04 ps at nominal and 0.07 ps at doubled wire loads.

Sizing
------

All devices are 20 nm long and rvt. There are 215 transistors.

==================================  ============  ==================================================
Devices                             Fins          Reason
==================================  ============  ==================================================
tap inverters (124)                 2             tap of 11.5 ps at typical, 8.1 ps at the fast
                                                  corner, above the 7.75 ps floor
mux transmission gates (20)         2             like the tap inverters, to keep the paths alike
mux output inverters (10)           2             as the taps
fine driver                         6.5           trimmed so that 16 fine steps span one tap
unit net switches (15)              3             junction against wire in the mix of a tap node
fine code inverters                 1, 1, 2, 4    with the number of switch gates they drive
segment weight loads (4)            1.32 to 2.56  binary segment weights, see above
coarse code inverters (10)          1             one gate for the logic, then the mux select
output NOR                          2             m4 next to the output, since it arrives last
output inverters                    2, 5          drive the sampler clock input
==================================  ============  ==================================================

The plan calls for tap devices split into parallel instances, so that
threshold mismatch averages out. That is left for the mismatch work, because
each instance costs the closed loop's simulation time. Every tap device is one
instance here.

Testbench
---------

The testbench (``dtc``) drives fref from an ideal pulse with 15 ps edges
through two kit inverters, and each code bit from a piecewise-linear source
with 20 ps edges through 200 ohm. fref_d is loaded with 2 fF plus the wire
load, a stand-in for the sampler's clock input until that block exists. The
supply ramps up over 100 ps and the run starts without an operating point,
because ngspice does not find one for this line at the fast corner.

To keep the run short, fref runs at 2.4 ns. After one warm-up cycle, the code
steps through 0, 15, 16, 240, 255, 256, 271, 272, 495, 511, 0 and 511, one
code a cycle, each change starting 0.3 ns after the falling edge of fref. The
last two changes are the steps from 511 to 0 and from 0 to 511. They are
settled 0.88 ns before the next rising edge, less than the 1.5 ns the loop
gives, so the test is the harder one.

================  ==========================================================
Figure            Meaning
================  ==========================================================
delay0_ps         delay of the rising edge at code 0, fref pin to fref_d
range_ps          delay at code 511 less delay at code 0
lsb_ps            range_ps / 511
tap_ps            smallest of the taps 0 to 16, 240 to 256, 256 to 272 and
                  495 to 511
fine_span_ratio   (delay(271) - delay(256)) x 16/15 over the tap from 256
                  to 272; 1 when 16 fine steps equal one tap
glitches          fref_d edges after the warm-up beyond one rise and one fall
                  a cycle, plus the two code-step low phases in which fref_d
                  rises above 10% of vdd
step_error_ps     change of the delays of 0 and 511 after the full-scale steps
inflight_ps       time from the step to 0 until the falling edge of code 511
                  leaves the 16-tap segment; positive means the edge was
                  still in the line
================  ==========================================================

Results
-------

Figures from ``signoff sim signoff/sesdtc.toml dtc -j 1 --corner NAME`` at
each corner, schematic, 215 transistors. The doubled wire loads are the row at
wire_cap = 3e-16 of the same runs.

================  ============  ==============  ==============
Figure            tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
================  ============  ==============  ==============
delay0_ps         140.9         199.8           100.6
range_ps          366.9         517.7           265.1
lsb_ps            0.718         1.013           0.519
tap_ps            10.85         15.45           8.03
fine_span_ratio   0.997         1.003           1.045
glitches          0             0               0
step_error_ps     0.012         0.065           0.001
inflight_ps       166           327             33
================  ============  ==============  ==============

With doubled wire loads:

================  ============  ==============  ==============
Figure            tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
================  ============  ==============  ==============
delay0_ps         166.9         238.3           118.0
range_ps          464.7         662.5           330.7
lsb_ps            0.909         1.297           0.647
tap_ps            14.04         20.29           10.15
fine_span_ratio   1.071         1.088           1.109
glitches          0             0               0
================  ============  ==============  ==============

The range holds the specification's 240 ps at every corner, with 10% to spare
at the fast corner, and grows by about 27% when the wire loads double. No
extra fref_d edge appeared in any run, although the falling edge of code 511
was still inside the line when the code stepped to 0 (inflight_ps). The
smallest tap is always the one across the 255 to 256 carry, about 0.5 ps short
of the others (0.75 ps at the slow corner), because the segments do not add
exactly when several are selected at once. At the fast corner this leaves a
step of only 0.09 ps from code 255 to 256, against an LSB of 0.52 ps.

The delay rises with every measured code step at nominal wire loads. With the
wire loads doubled, 16 fine steps come to 1.07 to 1.11 taps, and the delay
falls by 0.07 ps (typical) to 0.42 ps (slow and fast) from code 15 to 16 and
from 271 to 272. The unit nets hold a little more wire load in their mix than
a tap node does. In a scratch run at the typical corner only (codes 0, 15,
16, 256, 271 and 272 through ``dtcchar``), 4-fin switches with a 7.9-fin fine
driver gave 1.008 taps at nominal and 1.040 at doubled wire loads. That change
is not yet in the cell.

The INL over all 512 codes has not been measured yet (see below for the cost
of a full sweep). From the segment weights at the typical corner, the coarse
codes alone give 0.1 ps peak to peak, and the 255 to 256 carry adds about
0.5 ps.

One run of the testbench takes about 2 minutes of CPU on one core, so one
corner with both wire loads takes about 4 minutes.

Characterisation module
-----------------------

``benches/dtcchar.py`` measures the delay of any list of codes in one
transient, one code per reference cycle at 4 ns (the loop's rate) unless
told otherwise, with the code changing 0.3 ns after each falling edge. It
builds the same drive and load as the testbench, writes fref and fref_d at
every time point, and finds the vdd/2 crossings by linear interpolation
between points. It raises when ngspice fails or stops early, and when the
number or order of fref_d edges is wrong. ``fit_gain`` and ``inl`` give the
best-fit line and the residuals.

The BSIM-CMG model gives ngspice no truncation error estimate, so the time
step always equals the maximum step (1 ps by default). The precision was
checked on the typical corner by measuring codes 0, 15, 16, 256 and 511 with
a 1 ps and a 0.5 ps step. The delays moved by 0.03, 0.03, 0.04, 0.28 and
0.51 ps. An earlier version of the line, run with a 3 ps step, moved by 9
times as much, so the error goes with the square of the step. At 1 ps a delay
is therefore long by about 0.2% of itself, which mostly scales the gain, and
the difference of two nearby codes is good to about 0.02 ps. Both runs include
the linear interpolation of the crossing between time points.

One nanosecond of transient costs about 3.7 s of CPU at the typical corner,
so a code at the loop's 4 ns rate costs about 15 s, and all 512 codes in one
transient take about 2 hours. ``measure`` takes a shorter period; 2.4 ns is
enough for the line to settle at every corner, and cuts this to about 1.3
hours.
