Counter (counter)
=================

The counter tracks the integer phase of the DCO. Six TSPC divide-by-2 stages in
ripple count the rising edges of ckv, and once per reference cycle the six bits
are sampled on ckr and handed to the logic as cnt[5:0], the DCO phase modulo 64.
The logic only uses the difference between successive samples, so the counter
needs no more than six bits at up to 64 edges a reference cycle.

A ripple counter settles one stage at a time, so a single sampling edge can
catch the low bits after an edge and the high bits before it. We avoid this by
sampling bit i on ckr delayed through i replica stages, each about as slow as
one ripple stage. Every bit is then sampled at the same point relative to its
own transitions, so each bit keeps the margins of bit 0 however far the carry
has to ripple. The ripple itself is clocked through the same two gates by which
the sampler's retiming lags the falling ckv edge, so each sample sits about half
a DCO period from the ripple of the rising edges on either side of it. A
latch clocked from ckr delayed past the last stage then takes all six samples
together, so cnt changes once a reference cycle, a fixed delay after ckr rises.
ckv8 is bit 2 of the ripple (ckv divided by 8) and clocks the logic's
loss-of-reference detector.

Ports
-----

=========  =========  =======================================================
Port       Direction  Description
=========  =========  =======================================================
vdd        supply     0.7 V
vss        supply     ground
ckv        input      DCO clock, 5.0 to 7 GHz, two gate fins of load
ckr        input      retimed reference from the sampler, 250 MHz
rst_n      input      asynchronous clear, low to clear, one gate of load
cnt0..5    output     count of rising ckv edges modulo 64, cnt0 the LSB,
                      changes once a cycle after ckr rises
ckv8       output     ckv divided by 8
=========  =========  =======================================================

Operation
---------

Each ripple stage (``counter_stage``) is a positive-edge TSPC flip-flop whose
inverted output o is fed back to its input, so o toggles on every rising edge
of its clock. The bit is the complement of o. Stage 0 is clocked by ckc, which
is ckv through an inverter with both stacks two high (the inner devices always
on, as the clock devices of the sampler's C2MOS retiming stage are when it
switches) and a two-fin inverter like the one that drives ckr; stage i is
clocked by o of stage i - 1, which rises when bit i - 1 falls from 1 to 0, so
the chain counts up. The carry travels on the rising edge of o, which passes
the precharged node and the output stage. Its pull-up is two fins because o
drives eight gates.

rst_n is buffered by two inverters onto rn. While rn is low, a pmos holds every
o high (every bit 0) and an nmos in series with the output stage's pull-down
keeps the stage from pulling o low, so the clear needs no clock. The first
rising ckv edge after rst_n rises gives a count of 1, provided rst_n rises
while ckc is low: a release while ckc is high can count once more.

The sampling clocks come from a chain of seven replica delays
(``counter_delay``). The first gives s0 for bit 0, the next five give s1 to s5,
and the last gives sf and its complement for the output latches. A replica is
two inverters, the first with its pull-down stacked two high as in the ripple's
precharged stage, so its delay follows the ripple delay over the corners. Bit i
is sampled by a TSPC flip-flop (``counter_flop``) on s(i), whose inverted
output is the bit. The six output latches (``counter_latch``) are C2MOS latches
transparent while sf is high, each with an inverter that drives the logic. The
latch for bit 5 can still be open when its sample arrives, so there is no race
at the end of the chain. The latches stay transparent until 2 ns later, after
the logic has read cnt on the falling edge of ckr.

Which ckv edges are counted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A rising ckv edge is in the sample when its ripple through ckc reaches bit 0
before s0 by more than the sampling flip-flop's setup. In the loop, ckr rises a
fixed delay t_cq after a falling ckv edge, and ckc a delay t_b after a rising
one, so s0 always sits at the same point of the ckv cycle: half a period plus
t_cq - t_b after the ripple of the last counted edge and half a period less
t_cq - t_b before that of the next. In a scratch deck of the sampler and the
counter (ngspice, schematic, ckv from a four-fin inverter at 5.5 GHz) t_cq was
21.0, 40.9 and 28.9 ps and t_b 18.8, 34.6 and 25.4 ps at tt, ss and ff, so ckr
sat 89, 85 and 88 ps before the next edge's ripple and 92, 96 and 94 ps after
the last one's. With ckv clocking the ripple directly (t_b = 0), ckr sat 32 ps
before the next edge at ss in the whole transistor deck, where t_cq is 58 ps
on the DCO's slower edges, and bit 5's sample caught the ripple of the wrap
from 63 to 0 (Design failures, Sampler and counter).

When the loop is locked fref_d lands on a rising ckv edge E. The sampler captures fref_d on the falling edge half a
period after E and raises ckr one period later, 1.5 periods plus 26.3 ps after
fref_d at 5.5 GHz and the typical corner. The testbench finds the last counted
edge 124.2 ps ahead of ckr rising in the same phase. The last counted edge is
therefore E plus one DCO period, and the next edge is not counted. So the count
taken on ckr after fref_d includes the ckv edge nearest fref_d and the edge after
it. Because the count includes E + T whether the DCO is slightly early or late,
the phase error alone never changes the count by one.

Dynamic nodes
~~~~~~~~~~~~~

The TSPC stages, the sampling flip-flops and the latches hold their state on
floating nodes for up to half a period of their clock. The slowest are stage 5
(half of 32 ckv periods, 3.2 ns at 5 GHz) and the latches (2 ns). When the
reference stops, ckr stops and the samples and latches are no longer refreshed,
so cnt is undefined until ckr returns. The logic is in HOLD then and does not
use the count. At DC the floating nodes keep ngspice's operating point from
converging, so the testbench starts with ``uic``. With ``.options rshunt=1e9``
the operating point converges.

Sizing
------

All devices are 20 nm long and rvt. There are 203 transistors.

========================================  =====  =================================================
Devices                                   Fins   Reason
========================================  =====  =================================================
ripple stages (counter_stage, 11 each)    1      toggles at 7 GHz at the slow corner with margin
ripple output pull-up (counter_stage N7)  2      the carry edge, eight gates of load on o
reset series nmos (counter_stage N10)     2      third device in the output stage's pull-down
reset buffer (N1 to N4)                   1, 2   twelve reset gates
ripple clock stacked inverter (N7 to N10) 1      the retiming C2MOS stage's stack, one fin as there
ripple clock inverter (N11, N12)          2      as the sampler's ckr inverter; drives stage 0
ckv8 inverter (N5, N6)                    2      drives the detector's bridge and wire
replica delays (counter_delay, 5 each)    1      one ripple stage of delay with the same stack
sampling flip-flops (counter_flop, 9)     1      250 MHz clock, light load on the ripple
output latches (counter_latch N1 to N4)   1      transparent for 2 ns
output inverters (counter_latch N5, N6)   2      1 fF of bridge and the wire
========================================  =====  =================================================

Testbench
---------

The testbench (``counter``) drives ckv from a pulse source with 15 ps edges
through a four-fin inverter, ckr through a two-fin inverter as in the sampler,
and rst_n through a one-fin inverter. The cnt bits, ckv8 and ckr are loaded
with 1 fF plus the wire load. rst_n is released while ckc is low at every
corner (0.34 ns at 5.5 GHz, 0.42 ns at 7 GHz), and there are three runs of nine
ckr cycles: ckv at 5.5 GHz with ckr 26 ps after a falling ckv edge, as the
sampler delivers it at tt; ckv at 5.5 GHz with ckr 66 ps after a falling edge,
later than the sampler delivers it at ss and 25 ps before the next rising edge,
whose first ckr edge comes 19 edges after reset so that the third samples 63
just before the wrap to 0, the one edge whose ripple reaches every bit; and ckv
at 7 GHz with ckr at an arbitrary phase (about 50 ps after a rising edge). The
log prints each run's counts.

The testbench reads cnt at every falling edge of ckr, where the logic reads it,
and again 1.9 ns later. Every bit must be within 10% of a rail. For the eight
increments of each run it counts the rising ckv edges at the pin between
successive rising edges of ckr. It prints these figures:

==============  ==============================================================
Figure          Meaning
==============  ==============================================================
count_errors    cycles whose increment differs from the counted edges, or whose
                cnt changed between the two read-outs, over the three runs
stagger_ps      longest delay from ckr rising until a changing cnt bit is within
                10% of its final level
ckv8_ok         1 when ckv8 swings rail to rail and eight of its periods hold
                exactly 64 ckv edges, in every run
edges_checked   edges in the last cycle at 5.5 GHz plus one at 7 GHz (22 + 28)
edge_lag_ps     at 5.5 GHz, time from the last ckv edge in the count to ckr
                rising, from the count since reset
power_uw        mean supply power of the block at 5.5 GHz
==============  ==============================================================

No figure but count_errors is printed if any measurement fails.

Results
-------

Figures from ``signoff sim signoff/sesdtc.toml counter`` at each corner,
schematic (design runs with the ripple clock).

==============  ============  ==============  ==============
Figure          tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
==============  ============  ==============  ==============
count_errors    0             0               0
stagger_ps      234.6         337.9           166.8
ckv8_ok         1             1               1
edges_checked   50            50              50
edge_lag_ps     124.2         127.6           122.1
power_uw        11.74         10.40           13.56
==============  ============  ==============  ==============

The late run's counts were 19, 41, 63, 21, 43, 1, 23, 45 and 3 at every
corner, so the wrap came just after a sample. The counter before the ripple
clock gave count_errors 8 at ss in the same testbench, its late run's counts
beginning 16, 40, 0, 20, 40, 0 and 16. The ripple clock adds 3.1 to 4.2 uW
(8.15, 7.26 and 9.37 uW before).

The logic reads cnt 2 ns after ckr rises, so the longest stagger (338 ps at
the slow corner) leaves 1.66 ns. The flow's input delay for cnt must cover
stagger_ps at each corner.

The rest of this section was measured on the counter before the ripple clock.
At the typical corner and 5.5 GHz the ripple takes 24 to 26 ps a stage and a
replica 25.8 ps, so each bit is sampled between 103 and 112 ps after its last
transition and at least 70 ps before its next (ngspice in a scratch deck, same
drive). With ckr stepped through twelve phases of a 7 GHz ckv period, two
increments each, every increment was 28 (typical corner). The testbench run in
ngspice with the fast corner's models and supply at 12 GHz, the top band there,
gives count_errors 0 and ckv8_ok 1 with 48 edges a cycle.

One run of the testbench takes about 290 s of CPU on one core.
